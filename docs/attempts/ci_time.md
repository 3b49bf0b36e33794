# ci_time: `.ci/run` within 30 minutes on 8 cores

CI's hard limit is 120 minutes; the project aims at 30, so that a 2-core machine also stays inside the
limit. Nearly all of the time is the six transistor lane runs (tt, ss, ff at 0.15 and 0.30 fF a net),
which `signoff run` runs side by side.

| attempt | commit | what changed | `.ci/run` on 8 cores | a lane run |
|---|---|---|---|---|
| 1 | 9e5c11a | the first lane: every instance as drawn, PWL and PULSE sources, 1 ps step | 101 minutes | 81 to 100 CPU-minutes |
| 2 | ee6f2f5 | identical parallel instances merged into one with m (4611 to 2501 FinFETs), B sources without breakpoints, 1.25 ps step: 2.50 to 2.60 times less work a lane, every figure within the step's own error (README, "What a lane costs") | 40 minutes (real 40 min 6 s, 212 CPU-minutes) | 30 to 38 CPU-minutes |

Runs: attempt 1 as its closing figures give it; attempt 2 by `time bash .ci/run` on a clean clone of
ee6f2f5 with an empty HOME and CI=true; two other lane runs of this machine were still going for its
first few minutes.

Best figure: 40 minutes. What is left, with exact reductions only: the deck's FinFETs are now spread over
blocks with no identical parallel instances (receiver, DQS path, demux, serializer) and the binary
driver groups, and a longer step moves the ss eye and the ff strobe beyond the step's own error
(1.5 ps: +2.84 mV, 1.58 ps). Further cuts would come from fewer lane runs in CI or fewer bits a run,
neither of which the rows allow today (at least 254 compared bits at every corner).
