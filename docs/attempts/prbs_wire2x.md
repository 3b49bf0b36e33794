# prbs_wire2x and eye_height_wire2x: the long lane with every wire load doubled

Rows `prbs_wire2x` (no error in the compared bits at tt, ss and ff) and `eye_height_wire2x` (at least
80 mV at ss) run the long-channel lane with `wire_ff` = 0.30 fF on every local net, the stand-in for
extraction. The eye is read at the slicers' decision instants (each strobe's crossing plus the
slicer's aperture delay).

| attempt | run | what changed | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | `.ci/run` of c77180e | the full-rate DQS delay chain; the taps, Vref and DQS delay codes fixed at the nominal load's (benches/lane_codes.toml) | 0 of 256, 111.7 mV | 1 of 256, 74.9 mV (90.7 mV at the crossings) | 14 of 256, 9.0 mV |
| 2 | `signoff sim ... lane --corner ss --at wire_ff=0.3` on a clean clone of b1a3f05 (before the chopped ZQ search) | the codes trained at that load (the model's choice on block runs at that load: 5 dB, Vref 37, DQS code 15), the same chain | | 1 of 255, 64.7 mV | |
| 3 | `.ci/run` of 469ae78 | the half-rate strobe path (spice/dqs_path.sp), every code trained at that load, one unit wire load a net and the long routes by length | **0 of 256, 113.7 mV** (DQS code 7) | **0 of 256, 103.5 mV** (100.5 at the crossings; DQS code 13) | **0 of 256, 124.6 mV** (DQS code 10) |

Attempt 1 lost strobes and sampled off the eye's centre: the chain at ss dropped the narrower strobes,
and the codes chosen at the nominal load put the decision instants about 20 ps late at ff. Attempt 2
centred the codes at that load but on the same chain, whose strobes at ss were still lost now and then.
Attempt 3 meets both rows: every strobe kept, and the decision instants within 1 to 3 ps of the widest
eye at each corner (`benches/eye_scan.py` on the runs' eye.npz). That run's verdict was SIGNOFF FAIL
only because `signoff/pending` still listed these two rows, which it met; the rows are no longer listed.
