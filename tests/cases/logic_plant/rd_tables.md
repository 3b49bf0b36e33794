# The run that made rd_tables.txt

`rd_tables.txt` (the read-training plant: decision instants a DQS delay code, the statistical eye's
log10 BER over one UI against the Vref codes, the model's own choice) was written in two steps, each on
a clean clone (`git clone`, `.venv` linked, `make all`):

1. The model bench at every corner, on a clean clone of 2e606a5, its processes held to three cores of a
   shared machine (the machine's load from other work was 16 to 33 on 8 cores during the run):

       taskset -c 5-7 signoff sim signoff/bytepodslice.toml model --corner tt,ss,ff -j 3 --out build/rd_run

   Corners tt, ss and ff of signoff/bytepodslice.limits.toml at their nominal wire load (0.15 fF); the
   three benches side by side, each with its Vref check, the lane's training at the corner and the three
   block runs (data_long, data_short, timing) side by side. 36.4 minutes wall, 55.9 CPU minutes (user
   55.6, sys 0.3). Each bench's own cpu_s_run: tt 1,089 s, ss 1,103 s, ff 1,157 s; its block runs
   (cpu_s_blocks) 791.7, 810.3 and 876.0 s. The benches' rows: eye_width_long 0.5771 / 0.5125 / 0.6121 UI
   (tt / ss / ff) and eye_width_short 0.7902 / 0.7556 / 0.8119 UI, equal to those of CI's run of fb8e436
   (model.json of both, compared; the same codes chosen).

2. The tables from that run, on a clean clone of 842f539 (which differs from 2e606a5 only outside what
   makes the runs; the generator checks that):

       taskset -c 5-7 .venv/bin/python scripts/rd_plant_tables.py RUN_DIR CLONE tests/cases/logic_plant/rd_tables.txt

   59 s wall, 2.1 CPU minutes (the three corners side by side).

The model's choices recorded (long channel; from the table's `choice` and `step` lines):

| corner | DQS code | Vref code | eye centre (ps on u) | centre level (mV) | ps a code (r / f) |
|--------|----------|-----------|----------------------|-------------------|-------------------|
| tt     | 54       | 36        | 1040.41              | 507.536           | 2.2508 / 2.228    |
| ss     | 32       | 37        | 1052.8               | 487.214           | 2.9945 / 3.3804   |
| ff     | 24       | 34        | 1032.43              | 525.117           | 1.2896 / 1.2066   |

The short channel is in the table too (tt 62 / 33, ss 38 / 34, ff 38 / 32). tb/rdplant.py reads the
file; tests/test_rdplant.py holds its tests.
