"""The reset test: byte_top (rtl/) in Icarus, every output bit checked for an unknown value (X or Z)
in reset and at every half clk2 period from the release of reset on, while addr walks the whole
register bus.

The test bench is written here from byte_top's own port list (rtl/byte_top.sv), so that every output
is in it. Inputs: clk2 at 2 GHz; ck2_rx (the RX demultiplexers' clock) at 1992 MHz, a period of 502 ps, so
that its phase against clk2 walks; the other buses a fixed pattern (5s), single lines 0, we 0. rst_n
is high at t = 0, low at 1 ns (the asynchronous reset's edge) for 20 ns, then high. Each output bit is
read at 18 ns (in reset) and then every 250 ps (half a clk2 period) from 125 ps after the release to
the end of the run; from 40 ns on, addr takes every value 0 to 255 in turn, each for 2 ns (two word
clocks), so that rdata is read at every address the bus can name (the mapped ones are listed in
rtl/regs.sv's header; the walk does not depend on that list). It prints

    unknown_outputs    output bits that read X or Z at any of the reads (of output_bits)
    output_bits        output bits of byte_top that the test read

with a line "unknown: NAME bit K at T ps" for each such bit at its first unknown read, and exits non-zero
when Icarus does not compile or run the bench, the run does not reach its end, or the bench made fewer
reads than its timeline sets. No process corner bears on it (the signoff entry says no_corners); it
reads $SIGNOFF_NETLIST as a command bench must and works in $SIGNOFF_DIR. Its sources are those of
rtl/ (the ALU is rtl/alu.sv).
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODULES = ("regs", "prbs", "seq", "ser16to8", "des8to16", "clk_buf", "rst_sync", "rst_stage", "keep_reg", "snap_cdc", "byte_top", "alu")

PORT_RE = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?\s*(?://.*)?$")


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"reset_test: ${name} is not set (run through signoff)")
    return v


def ports(text):
    """byte_top's ports as (direction, width, name), in order, from its header; raises if none is found
    or a line inside the port list is not understood."""
    m = re.search(r"module\s+byte_top\s*\((.*?)\);", text, re.S)
    if not m:
        raise ValueError("reset_test: no module byte_top ( ... ); in rtl/byte_top.sv")
    out = []
    for line in m.group(1).splitlines():
        s = line.strip()
        if not s or s.startswith("//"):
            continue
        pm = PORT_RE.match(line)
        if not pm:
            raise ValueError(f"reset_test: port line not understood: {s!r}")
        width = int(pm.group(2)) + 1 if pm.group(2) else 1
        out.append((pm.group(1), width, pm.group(3)))
    if not any(d == "output" for d, _, _ in out):
        raise ValueError("reset_test: byte_top has no output")
    return out


#: Inputs driven as clocks: half period in ps (clk2 2 GHz; ck2_rx 502 ps, its phase walking against clk2).
CLOCKS = {"clk2": 250, "ck2_rx": 251}
#: The timeline, ps: reset low, the read in reset, the release, the start of the address walk, the time
#: an address is held, and the time after the walk before the end.
T_LOW, T_IN_RESET, T_RELEASE, T_WALK, ADDR_HOLD, T_TAIL = 1000, 18000, 21000, 40000, 2000, 20000
#: Reads after the release: every half clk2 period, a quarter period off the clock edges.
T_FIRST_READ, READ_STEP = T_RELEASE + 125, 250


def timeline(naddr):
    """(end of the run, number of reads from the release on) for a walk over `naddr` addresses."""
    end = T_WALK + naddr * ADDR_HOLD + T_TAIL
    return end, (end - T_FIRST_READ) // READ_STEP + 1


def bench_text(plist):
    """The Icarus test bench for a port list. Inputs named in CLOCKS run as clocks; an input `addr`
    walks all its values from T_WALK on."""
    lines = ["`timescale 1ps/1ps", "module reset_tb;"]
    for d, w, n in plist:
        rng = f"[{w - 1}:0] " if w > 1 else ""
        lines.append(f"  {'reg' if d == 'input' else 'wire'} {rng}{n};")
    conns = ", ".join(f".{n}({n})" for _, _, n in plist)
    lines.append(f"  byte_top dut ({conns});")
    outs = [(w, n) for d, w, n in plist if d == "output"]
    total = sum(w for w, _ in outs)
    addr_w = next((w for d, w, n in plist if d == "input" and n == "addr"), None)
    naddr = 1 << addr_w if addr_w else 0
    end, nreads = timeline(naddr)
    lines.append(f"  reg [{total - 1}:0] bad;")
    lines.append("  integer i, nbad, nread, a;")
    lines.append("  task automatic look;")
    lines.append("    integer k;")
    lines.append("    begin")
    off = 0
    for w, n in outs:
        if w == 1:
            lines.append(f"      if ({n} !== 1'b0 && {n} !== 1'b1 && !bad[{off}]) begin")
            lines.append(f"        bad[{off}] = 1'b1;")
            lines.append(f"        $display(\"unknown: {n} bit 0 at %0t ps\", $time);")
        else:
            lines.append(f"      for (k = 0; k < {w}; k = k + 1) if ({n}[k] !== 1'b0 && {n}[k] !== 1'b1 && !bad[{off} + k]) begin")
            lines.append(f"        bad[{off} + k] = 1'b1;")
            lines.append(f"        $display(\"unknown: {n} bit %0d at %0t ps\", k, $time);")
        lines.append("      end")
        off += w
    lines.append("    end")
    lines.append("  endtask")
    lines.append("  initial begin")
    lines.append("    bad = 0;")
    lines.append("    nread = 0;")
    for d, w, n in plist:
        if d != "input" or n == "rst_n":
            continue
        if n in CLOCKS:
            lines.append(f"    {n} = 1'b0;")
            continue
        # a fixed known pattern on the buses, 0 on single lines
        val = f"{w}'h" + ("5" * ((w + 3) // 4)) if w > 1 else "1'b0"
        lines.append(f"    {n} = {val};")
    lines += [
        "    rst_n = 1'b1;",
        f"    #{T_LOW} rst_n = 1'b0;",
        f"    #{T_IN_RESET - T_LOW} look();",
        f"    #{T_RELEASE - T_IN_RESET} rst_n = 1'b1;",
        f"    #{T_WALK - T_RELEASE};",
    ]
    if naddr:
        lines.append(f"    for (a = 0; a < {naddr}; a = a + 1) begin addr = a; #{ADDR_HOLD}; end")
    else:
        lines.append(f"    #{naddr * ADDR_HOLD};")
    lines += [
        f"    #{T_TAIL};",
        "    nbad = 0;",
        f"    for (i = 0; i < {total}; i = i + 1) if (bad[i]) nbad = nbad + 1;",
        "    $display(\"unknown_outputs = %0d\", nbad);",
        f"    $display(\"output_bits = {total}\");",
        "    $display(\"reset test: %0d reads from the release on, every 250 ps\", nread);",
        "    $display(\"reset test: end of run\");",
        "    $finish;",
        "  end",
        f"  initial begin #{T_FIRST_READ}; forever begin look(); nread = nread + 1; #{READ_STEP}; end end",
    ]
    for n, half in CLOCKS.items():
        if any(d == "input" and pn == n for d, _, pn in plist):
            lines.append(f"  always #{half} {n} = ~{n};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n", nreads


def main():
    import runcost
    runcost.at_exit(__file__)    # wall_s_run and cpu_s_run, the run's own cost, when it ends
    pathlib.Path(env("SIGNOFF_NETLIST")).read_text()   # the RTL takes no netlist; read as a command bench must
    work = pathlib.Path(env("SIGNOFF_DIR"))
    work.mkdir(parents=True, exist_ok=True)
    srcs = [RTL / f"{m}.sv" for m in MODULES]
    missing = [str(p) for p in srcs if not p.is_file()]
    if missing:
        sys.exit(f"reset_test: missing sources: {', '.join(missing)}")
    plist = ports((RTL / "byte_top.sv").read_text())
    missing_in = [n for n in ("clk2", "ck2_rx", "rst_n", "addr") if ("input", n) not in {(d, pn) for d, _, pn in plist}]
    if missing_in:
        sys.exit(f"reset_test: byte_top has no input {', '.join(missing_in)}")
    tb = work / "reset_tb.v"
    text, nreads = bench_text(plist)
    tb.write_text(text)
    vvp = work / "reset_tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_tb", str(tb)] + [str(p) for p in srcs],
                       capture_output=True, text=True)
    (work / "compile.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        sys.exit(f"reset_test: iverilog failed:\n{r.stderr[-3000:]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    (work / "run.log").write_text(r.stdout + r.stderr)
    print(r.stdout, end="")
    if r.returncode != 0 or "reset test: end of run" not in r.stdout:
        sys.exit(f"reset_test: the Icarus run did not reach its end (exit {r.returncode}):\n{r.stderr[-2000:]}")
    if not re.search(r"^unknown_outputs = \d+$", r.stdout, re.M):
        sys.exit("reset_test: no unknown_outputs line")
    m = re.search(r"^reset test: (\d+) reads from the release on", r.stdout, re.M)
    if not m or int(m.group(1)) < nreads:
        sys.exit(f"reset_test: {m.group(1) if m else 'no'} reads from the release on, where the timeline sets {nreads}")


if __name__ == "__main__":
    main()
