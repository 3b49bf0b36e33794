# dqs_first_strobe: the first strobe after a static preamble at ss with every wire load doubled

The dqs_path bench (benches/dqs_path_tb.sp) sends a burst of 8 DQS periods after a static preamble
through a 60 ps single-pole line (the long channel's 10 dB at 8 GHz). The line's first pulse is 36 ps
wide between crossings at the pad and about 95 mV at its peak; the ones after it are full width. The
bench counts the strobes ck_r gives (lost_r: strobes lost after the preamble).

| attempt | run | what changed | ss, 0.30 fF: strobes of 8 (codes 0 / 32 / 63) | where the first is lost |
|---|---|---|---|---|
| 1 | `signoff sim signoff/bytepodslice.toml dqs_path --corner tt,ss,ff --at wire_ff=0.15,0.3` on a clean clone of f4bd5a6 | the half-rate strobe path as built (spice/dqs_path.sp) | 7 / 7 / 7 | dqs_rx: its rising-strobe output r0 peaks at 0.24 V on the first pulse (waveforms of a scratch copy of that run at code 0) |
| 2 | a scratch copy of attempt 1's run at code 0 | dqs_rx's two tails at nfin=8 (twice the current) | 7 at code 0 | the receiver passes a 23 ps pulse; the divider (dqs_div) misses it |
| 3 | a scratch copy of attempt 1's run at code 0 | dqs_rx without its cross-coupled pair between ia and ib | 7 at code 0 | the rising-strobe output passes the pulse (32 ps), the falling-strobe output does not, so the latch's phase does not change and the XOR gives no strobe |

At the nominal load at ss the first strobe passes at codes 0 and 32 (as a 19 to 20 ps ck_r pulse, the
pad's first pulse's own width) and is lost at code 63; tt and ff keep all 8 at both loads (attempt 1's
runs). Best figure: 7 of 8 at every code, the seven after the first passing. The lanes' strobes toggle
from the start of the run and lose none. What is left is the pulse itself: a line that starts from its
DC level gives a first crossing pair narrower than any stage here passes at ss with doubled loads; a
burst needs a toggling preamble of at least one strobe period there.

## After the matched phases and with the byte's mismatch (not an attempt at this row)

The latch was made a copy of the divider's slave path and every leaf of the path now carries the
byte's fixed-seed mismatch in the bench (spice/dqs_path.sp). `signoff sim signoff/bytepodslice.toml
dqs_path --corner ss --at wire_ff=0.3` and `--at wire_ff=0.15` on a clean clone of d661de1:

| run | strobes of 8 on ck_r (codes 0 / 32 / 63) | on ck_f | first ck_r pulse's high time |
|---|---|---|---|
| ss, 0.30 fF, the byte's draws | 8 / 8 / 7 | 8 / 8 / 7 | 32.4 / 30.8 ps (code 63: the second strobe's) |
| ss, 0.30 fF, every draw zero (a scratch copy of that run) | 7 / 7 / 7 | 7 / 7 / 7 | the second strobe's |
| ss, 0.15 fF, the byte's draws | 8 / 8 / 8 | 8 / 8 / 7 | 29.5 / 28.8 / 16.3 ps |

So the pass at codes 0 and 32 with doubled loads comes with the byte's draws (which of the path's
offsets lets the pulse through was not looked into), not with the cells as drawn: without mismatch the
first strobe is still lost at every code, as in attempt 1. Best figure as before: 7 of 8 at every code
without mismatch.
