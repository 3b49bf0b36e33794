"""cocotb case of the sequencer's watchdog: seq built with TIMEOUT_CYCLES = 600 (benches/logic_bench.py),
under the 9 x 144 clocks that a ZQ search takes, so the pull-up phase must end on its time-out (error 5)
with the codes at their safe values, and within the watchdog's time."""
import cocotb

import plant as P
from record import Case
from test_seq import SAFE, run_training

WATCHDOG = 600


@cocotb.test()
async def seq_timeout(dut):
    p = P.corner_plant("tt", 1.0, 0.0, 0.0, 1, 1)
    c = Case("seq_timeout")
    r = await run_training(dut, p)
    c.check("finished", r["finished"], f"{r['cycles']} clocks")
    c.check("time-out error of the pull-up phase", r["error"] == 5, f"error {r['error']}")
    c.check("ended at the watchdog", WATCHDOG <= r["cycles"] <= WATCHDOG + 4, f"{r['cycles']} clocks")
    c.check("done low", r["done"] == 0, r["done"])
    c.check("codes safe", (r["pu"], r["pd"], r["tr"], r["tf"]) == SAFE + (0, 0), r)
    c.end()
