"""Compares two runs of the level shifter's mismatch bench (signoff/lshift_mc.toml), the first at
ngspice's default reltol (1e-3), the second at reltol 1e-4 (design review F1: the same figures at
both, frequency within 0.01 %).

    python3 benches/lshift_mc_compare.py RUN_A RUN_B

RUN_A and RUN_B are the runs' out folders (each holds spec/lshift_mc/CORNER_sample_N/command.log).
Prints, per corner, the samples compared, those whose edge errors differ, and the largest
frequency difference of OSC and of the ring; exits 1 if any sample is missing from either run,
has no figure, or differs by more than 0.01 % or in its edge errors.
"""
import os
import re
import sys

TOLERANCE = 1e-4
FIGURES = ("edge_errors", "freq_ring_hz", "freq_osc_hz")


def read_run(out):
    base = os.path.join(out, "spec", "lshift_mc")
    if not os.path.isdir(base):
        raise SystemExit(f"lshift_mc_compare: {base}: no such folder (run make lshift-mc first)")
    runs = {}
    for name in os.listdir(base):
        m = re.fullmatch(r"(.+)_sample_(\d+)", name)
        if not m:
            continue
        values = {}
        log = os.path.join(base, name, "command.log")
        if os.path.isfile(log):
            for line in open(log):
                k, sep, v = line.partition("=")
                if sep:
                    try:
                        values[k.strip()] = float(v)
                    except ValueError:
                        pass
        runs[(m.group(1), int(m.group(2)))] = values
    return runs


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[3].strip(), file=sys.stderr)
        return 2
    a, b = read_run(argv[1]), read_run(argv[2])
    bad = 0
    for key in sorted(set(a) ^ set(b)):
        print(f"{key[0]} sample {key[1]}: in one run only")
        bad += 1
    corners = sorted({k[0] for k in a})
    for corner in corners:
        keys = sorted(k for k in set(a) & set(b) if k[0] == corner)
        worst = {"freq_ring_hz": 0.0, "freq_osc_hz": 0.0}
        differ = []
        for k in keys:
            va, vb = a[k], b[k]
            missing = [f for f in FIGURES if f not in va or f not in vb]
            if missing:
                print(f"{corner} sample {k[1]}: no {', '.join(missing)} in one of the runs")
                bad += 1
                continue
            if va["edge_errors"] != vb["edge_errors"]:
                differ.append(k[1])
            for f in worst:
                worst[f] = max(worst[f], abs(va[f] / vb[f] - 1.0))
        over = [f for f in worst if worst[f] > TOLERANCE]
        bad += len(differ) + len(over)
        print(f"{corner}: {len(keys)} samples; edge errors differ in {len(differ)}"
              f"{' (' + ', '.join(map(str, differ)) + ')' if differ else ''}; largest difference "
              f"ring {100 * worst['freq_ring_hz']:.4f} %, OSC {100 * worst['freq_osc_hz']:.4f} %")
    print(f"lshift_mc_compare: {'FAIL' if bad else 'PASS'} (tolerance {100 * TOLERANCE:g} %)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
