#!/usr/bin/env python3
"""Free-running ring frequency at the band corners. Run from the project root: python3 benches/corner_spread.py RUNDIR"""
# RUNDIR gets one deck and log per corner and code, and its .spiceinit must load the BSIM-CMG osdi.
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CORNERS = {
    "tt": dict(model="7nm_TT.pm", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(model="7nm_SS.pm", vdd=0.665, temp=105, rscale=1.2, cscale=1.2),
    "ff": dict(model="7nm_FF.pm", vdd=0.735, temp=-10, rscale=0.8, cscale=0.8),
    "sc": dict(model="7nm_SS.pm", vdd=0.665, temp=-10, rscale=0.8, cscale=1.2),
}
LEAVES = ["bias", "header", "ring", "coarse_unit", "fine_unit", "coarse_bank", "fine_bank", "therm_cell", "therm_dummy", "dco"]
CODES = [(0, 0, 7), (0, 31, 7), (15, 0, 7), (15, 31, 7)]


def deck(corner, code, root, settle, window, temp=None, wire=1, step=4.0):
    c = dict(CORNERS[corner])
    if temp is not None:
        c["temp"] = temp
    lines = [f"Atarin free-running ring frequency at {corner}",
             f".include /opt/pdk/asap7/models/ngspice/{c['model']}"]
    lines += [f".include {os.path.join(root, 'circuits', leaf + '.sp')}" for leaf in LEAVES]
    lines += [f".param vdd={c['vdd']} rscale={c['rscale']} cscale={c['cscale']} wire={wire}",
              ".param coarse={} fine={} therm={}".format(*code),
              f".temp {c['temp']}",
              # rshunt and itl1 help the bias operating point converge at ss
              ".option method=trap rshunt=1e12 itl1=500",
              "Vbias vddb 0 {vdd}",
              "Vdco vddr 0 {vdd}",
              "Xbias vddb 0 pbias bias",
              "Xdco vddr 0 pbias park c0 c1 c2 c3 f0 f1 f2 f3 f4 "
              + " ".join(f"t{i}" for i in range(15)) + " a1 a2 a3 a4 b1 b2 b3 b4 vring dco",
              ".func bit(x,k) {floor(x/2**k)-2*floor(x/2**(k+1))}"]
    lines += [f"Vc{k} c{k} 0 {{vdd*bit(coarse,{k})}}" for k in range(4)]
    lines += [f"Vf{k} f{k} 0 {{vdd*bit(fine,{k})}}" for k in range(5)]
    lines += [f"Vt{k} t{k} 0 {{vdd*(therm>{k})}}" for k in range(15)]
    # park held through the operating point, so every run starts the same way
    lines += ["Vpark park 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0)", ".control"]
    stop = settle + window
    coarse, fine, therm = code
    # the step caps the time step too, 4 ps is 50 steps a cycle at 5 GHz
    lines += [f"tran {step}p {stop}n 0 {step}p",
              f"meas tran high max v(a1) from={settle}n to={stop}n",
              f"meas tran low min v(a1) from={settle}n to={stop}n",
              "let middle = (high+low)/2",
              # edges at half of the node's own swing, which sits below the ring supply
              f"meas tran edge1 when v(a1)=$&middle rise=1 from={settle}n",
              f"meas tran edge2 when v(a1)=$&middle rise=2 from={settle}n",
              f"meas tran edgelast when v(a1)=$&middle rise=last from={settle}n",
              f"meas tran idco avg i(vdco) from={settle}n to={stop}n",
              f"meas tran vring avg v(vring) from={settle}n to={stop}n",
              "let period = edge2-edge1",
              # whole periods between the first and the last rising crossing
              "let cycles = floor((edgelast-edge1)/period+0.5)",
              "let freq = cycles/(edgelast-edge1)",
              f"echo \"RESULT {corner} {coarse} {fine} {therm} $&freq $&idco $&vring\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, rundir, root, codes, settle, window, temp=None, wire=1, step=4.0):
    # one deck per code: a reset after a running transient can leave the bias operating point unsolved
    rows = []
    for coarse, fine, therm in codes:
        name = f"corner_{corner}_w{wire:g}_{coarse}_{fine}_{therm}"
        path = os.path.join(rundir, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck(corner, (coarse, fine, therm), root, settle, window, temp, wire, step))
        log = os.path.join(rundir, name + ".log")
        with open(log, "w") as out:
            subprocess.run(["ngspice", "-b", path], cwd=rundir, stdout=out, stderr=subprocess.STDOUT, check=False)
        found = False
        for line in open(log):
            match = re.match(r"RESULT (\S+) (\d+) (\d+) (\d+) (\S+) (\S+) (\S+)", line)
            if match:
                rows.append(match.groups())
                found = True
        if not found:
            rows.append((corner, str(coarse), str(fine), str(therm), "nan", "nan", "nan"))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rundir")
    parser.add_argument("--corners", default="tt,ss,ff,sc")
    parser.add_argument("--codes", default=None, help="coarse:fine:therm,... (default the band corners)")
    parser.add_argument("--settle", type=float, default=2.0, help="ns before measuring")
    parser.add_argument("--window", type=float, default=4.0, help="ns measured")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--temp", type=float, default=None, help="overrides the corner temperature")
    parser.add_argument("--wire", type=float, default=1, help="wire load scale, 2 stands in for layout")
    parser.add_argument("--step", type=float, default=4.0, help="ps, time step and its cap")
    args = parser.parse_args()
    root = os.getcwd()
    rundir = os.path.abspath(args.rundir)
    codes = CODES
    if args.codes:
        codes = [tuple(int(x) for x in item.split(":")) for item in args.codes.split(",")]
    corners = args.corners.split(",")
    # one job per corner and code, at most --jobs ngspice runs at a time
    jobs = [(corner, code) for corner in corners for code in codes]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda job: run(job[0], rundir, root, [job[1]], args.settle, args.window, args.temp,
                                             args.wire, args.step), jobs))
    results = [sum((rows[i] for i in range(len(jobs)) if jobs[i][0] == corner), []) for corner in corners]
    failed = 0
    print(f"{'corner':6} {'coarse':>6} {'fine':>4} {'therm':>5} {'f (GHz)':>9} {'I (mA)':>7} {'vring (V)':>9}")
    for rows in results:
        for corner, coarse, fine, therm, freq, current, vring in rows:
            try:
                text = f"{float(freq) / 1e9:9.4f} {-float(current) * 1e3:7.3f} {float(vring):9.3f}"
            except ValueError:
                text = "   failed"
            if text.strip().startswith("nan"):
                text = "   failed"
            failed += text.strip() == "failed"
            print(f"{corner:6} {coarse:>6} {fine:>4} {therm:>5} {text}")
    sys.stdout.flush()
    if failed:
        sys.exit(f"{failed} runs gave no frequency; see the logs in {rundir}")


if __name__ == "__main__":
    main()
