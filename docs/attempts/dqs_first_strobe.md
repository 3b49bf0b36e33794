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
| 4 | `signoff sim signoff/bytepodslice.toml dqs_path --corner C --at wire_ff=W -j 1` at tt, ss, ff, 0.15 and 0.3, on a clean clone of 2bce625 with the change of 1181205 applied (below) | a passive CTLE in front of dqs_rx | 8 / 8 / 8 (both strobes; with the byte's draws, seven other seeds' and none) | none lost (kept: in the product) |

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

## Attempt 4: a passive CTLE in front of dqs_rx

What changed (spice/dqs_path.sp, commit 1181205): on each line 3 kohm in parallel with 20 fF in
series between the pad and dqs_rx, and 3 kohm between the two lines after them: a differential DC
gain of 3 / (3 + 6) = 1/3 rising toward 1 above the zero at 1 / (2 pi x 3 kohm x 20 fF) = 2.7 GHz. The
static preamble's level is divided by three while the first edge passes through the capacitors, so
the first pulse after the preamble reaches dqs_rx nearly as wide as the later ones. The resistors and
capacitors are the kit's ideal ones with their spread (res_scale, cap_scale), and each new net
carries the wire load; the bench starts the two new nets at their static levels (0.6 and 0.8 of vdd)
as it starts the receiver's.

Runs: `signoff sim signoff/bytepodslice.toml dqs_path --corner C --at wire_ff=W -j 1` with the byte's
mismatch, on a clean clone of 2bce625 with the change of 1181205 applied (the same tree as 1181205),
and for the rows without it on a clean clone of 2bce625 (the divider of "DQS path: the divider's hold"
in docs/failures.md; its tree equals c1364e5's). Strobes of 8 on ck_r / ck_f after the static
preamble, the first ck_r pulse's high time, and the insertion (pad crossing 6 to the ck_r edge that
carries it, delay_r) at codes 0 / 32 / 63:

| corner, load | strobes without | strobes with the CTLE | first ck_r pulse without / with (ps) | insertion without (ps) | insertion with (ps) |
|---|---|---|---|---|---|
| tt, 0.15 fF | 8/8, 8/8, 8/8 | 8/8, 8/8, 8/8 | 38.0 / 37.7 / 34.7; 64.3 / 64.2 / 61.3 | 169.6 / 229.0 / 296.9 | 161.2 / 220.7 / 288.6 |
| ss, 0.15 fF | 8/8, 8/8, 8/7 | 8/8, 8/8, 8/8 | 29.6 / 29.0 / 16.5; 70.5 / 70.1 / 65.0 | 239.1 / 335.8 / 447.6 | 232.4 / 329.1 / 440.9 |
| ff, 0.15 fF | 8/8, 8/8, 8/8 | 8/8, 8/8, 8/8 | 38.7 / 38.6 / 37.1; 57.8 / 57.6 / 56.2 | 123.8 / 160.9 / 202.9 | 114.6 / 151.7 / 193.7 |
| tt, 0.30 fF | 8/8, 8/8, 8/8 | 8/8, 8/8, 8/8 | 35.3 / 35.0 / 29.8; 64.3 / 64.0 / 60.6 | 201.0 / 270.5 / 350.9 | 193.3 / 262.8 / 343.2 |
| ss, 0.30 fF | 8/8, 8/8, 7/7 | 8/8, 8/8, 8/8 | 32.3 / 30.7 / (the second strobe's); 69.4 / 68.6 / 62.1 | 293.4 / 407.7 / 541.7 | 287.4 / 401.7 / 535.7 |
| ff, 0.30 fF | 8/8, 8/8, 8/8 | 8/8, 8/8, 8/8 | 38.6 / 38.3 / 36.6; 57.7 / 57.4 / 55.7 | 140.9 / 183.5 / 232.2 | 132.3 / 174.9 / 223.6 |

So with the CTLE every strobe passes at every corner, load and code of the bench, the first one
55.7 to 70.5 ps wide at ck_r (16.5 to 38.7 ps without it). The insertion is 6.0 to 9.2 ps shorter,
not longer (likely because the capacitors pass the edges at full height while the DC path divides
the level, so the crossing at dqs_rx is steeper; dqs_rx's input was not probed). Three things it moves that the bench shows:
- the first strobe comes early: pad crossing 1 to the first ck_r edge (first_r) is 9.7 to 20.3 ps
  shorter than the steady insertion with the CTLE (tt 16.7 / 14.3 / 13.2, ss 20.3 / 16.2 / 14.2, ff
  11.7 / 10.2 / 9.7, ss 0.30 fF 19.4 / 14.1 / 12.2 ps at codes 0 / 32 / 63), where without it the
  first edge comes 0.3 to 20.1 ps later than the steady ones (the narrow first pulse's late rise):
  read from the strobes only (dqs_rx's input was not probed), the high-pass lifts the first edge out
  of the preamble's level before the line itself has settled into its swing; the first bit of a
  burst is sampled that much earlier;
- the divider's setup (setup_a) falls from 29.4 to 28.6 ps at ss and from 19.4 to 16.7 ps at ss with
  doubled wire loads (r0's low time is shorter);
- ck_f's lead at code 32 grows from -2.9 / -3.2 to -3.3 / -3.9 ps (ss, ss 0.30 fF).
The swing at dqs_rx's input and the CTLE's static current (0.42 V across 9 kohm, 47 uA from the line
drivers while the lines are static) were not measured.

Over other draws: the same bench at ss with doubled wire loads with the draws of seeds 1 to 6 and 8
(`benches/dqs_path_tb.py --codes 0,32,63 --seed S` with the header and netlist of the `signoff sim
signoff/bytepodslice.toml dqs_drift --corner ss --at wire_ff=0.3 -j 1` run on a clean clone of
1181205): 8 of 8 on both strobes at all three codes for every seed. Without mismatch (every draw
zero; a scratch run of the same script with benches/mismatch.py's draw made 0 V, the same header and
netlist), where attempts 1 to 3 lost the first strobe at every code: 8 of 8 on both strobes at codes
0, 32 and 63, the first ck_r pulse 69.9 / 70.2 / 69.5 ps wide, ck_f's lead -0.6 ps at each code.

The lanes with it (clean clone of 1181205, `signoff sim signoff/bytepodslice.toml lane --corner C
--at wire_ff=0.15 -j 1`): ss 0 errors of 256 bits, eye 111.22 mV (80 needed; 110.2 mV in the README's
table, CI 0db5ba4), model 104.16 mV (6.3 %), 0.7612 pJ/bit, DQS code 52, strobe gaps 0.912 to 1.094
UI, 1,177.5 CPU-s; ff 0 errors of 256, eye 126.15 mV, model 126.75 mV (0.5 %), 0.9161 pJ/bit, DQS code 29,
1,315.8 CPU-s (without the CTLE, on 2bce625: 0 of 256, 126.12 mV, code 24); ss with doubled wire loads
(`--at wire_ff=0.30`) 0 errors of 256, eye 104.39 mV (102.2 mV in the README's table), model 102.54 mV
(1.8 %), 0.7990 pJ/bit, DQS code 30, strobe gaps 0.843 to 1.114 UI, 1,051.5 CPU-s; and the short
channel at ss (`lane_short --corner ss --at wire_ff=0.15 -j 1`) 0 errors of 256, eye 274.79 mV, model
275.57 mV (0.3 %), DQS code 54, strobe gaps 0.915 to 1.065 UI, 916.5 CPU-s. The lanes' strobes toggle
from the start, so they test the CTLE's steady strobes, not the first one.

Result: every strobe passes at every corner, load and code of the bench and the long lane at ss
passes, so the CTLE is in the product (spice/dqs_path.sp, commit 1181205), and the row is closed.
Not run with it: the short-channel lanes at tt and ff, the long lane at tt and the long lanes with
doubled wire loads at tt and ff; the first strobe's early edge (above) is left as it is.
