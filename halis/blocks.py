"""Block runs that give the real-number model its parameters"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CAP_GROUPS = {
    "c3p": ("sump", "outp"),
    "c3n": ("sumn", "outn"),
    "c4p": ("s4p", "o4p"),
    "c4n": ("s4n", "o4n"),
    "c5p": ("t5p", "a5p"),
    "c5n": ("t5n", "a5n"),
}


class BlockError(RuntimeError):
    pass


def run_deck(deck, name, out, header, netlist, body=None):
    """Run one block deck on the run's models and cells, and return what it printed"""
    text = body if body is not None else Path(deck).read_text()
    title, _, rest = text.partition("\n")

    # Name every file relative to the run folder, where ngspice runs, so the deck holds no machine path
    root = os.path.relpath(ROOT, out)
    rest = rest.replace(".include ../spice/", f".include {root}/spice/").replace("$ROOT", root)
    run = out / f"{name}.sp"
    run.write_text(f"{title}\n.include {os.path.relpath(header, out)}\n.include {os.path.relpath(netlist, out)}\n{rest}")

    print(f"ngspice: running {run.name}", flush=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out))
    result = subprocess.run(["ngspice", "-b", run.name], cwd=out, env=env,
                            capture_output=True, text=True)
    log = out / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise BlockError(f"{name}: ngspice failed, see {log.name} in the run folder")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, deck):
    missing = [n for n in names if n not in figures or not math.isfinite(figures[n])]
    if missing:
        raise BlockError(f"{deck}: no value for {', '.join(missing)}")


def capacitor_units(netlist):
    """Every MIM unit of intcap, with its terminals and size, from the run's netlist"""
    units = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "intcap"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 3 and words[3].endswith("cap_mim_m3_1"):
            sizes = dict(w.lower().split("=", 1) for w in words[4:] if "=" in w)
            units.append((words[1], words[2], float(sizes["w"]), float(sizes["l"])))
    return units


def capacitors(out, header, netlist):
    """C3, C4 and C5 of each side, each unit drawn with the run's mismatch seed"""
    units = capacitor_units(netlist)
    groups = {key: [] for key in CAP_GROUPS}
    lines = ["* Integrator capacitor units for the model"]
    for k, (a, b, w, l) in enumerate(units):
        for key, pair in CAP_GROUPS.items():
            if {a, b} == set(pair):
                groups[key].append(k)
        lines.append(f"xu{k} n{k} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1 m=1")
        lines.append(f"vu{k} n{k} 0 dc 0 ac 1")
    empty = [key for key, members in groups.items() if not members]
    if empty:
        raise BlockError(f"intcap: no capacitor units found for {', '.join(empty)}")

    # Measure each unit by its AC current at 100 kHz
    lines += [".control", "set num_threads=1", "ac lin 1 100k 100k"]
    for k in range(len(units)):
        lines.append(f"let x = abs(i(vu{k}))/(2*pi*100k)")
        lines.append(f'echo "unit{k} = $&x"')
    lines += [".endc", ".end", ""]
    figures = run_deck(None, "capacitors", out, header, netlist, "\n".join(lines))
    need(figures, [f"unit{k}" for k in range(len(units))], "capacitors")
    return {key: sum(figures[f"unit{k}"] for k in members) for key, members in groups.items()}


def measure(out, header, netlist, temperature):
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    models = ROOT / "benches" / "model"

    # Run the OTA open loop at the 1 MHz bias
    deck = (models / "ota.sp").read_text()
    ota = run_deck(None, "ota", out, header, netlist, deck)

    # Run the 125 kHz bias, an eighth of the 1 MHz one
    deck = deck.replace(".param ibias=250n", ".param ibias=31.25n").replace("ota_bode.txt", "ota_bode_slow.txt")
    slow = run_deck(None, "ota_slow", out, header, netlist, deck)
    ota.update({f"{name}_slow": value for name, value in slow.items()})
    names = ["gain_db", "offset", "cin", "funity", "density"]
    need(ota, [f"ota_{n}{s}" for n in names for s in ("", "_slow")], "ota")

    # Capacitor arrays and DAC weights
    caps = capacitors(out, header, netlist)
    dac = run_deck(models / "dac.sp", "dac", out, header, netlist)
    need(dac, [f"dac_weight_{s}_{i}" for s in "pn" for i in range(8)] + ["dac_gain_p", "dac_gain_n"], "dac")

    # Comparator offset on the top plates and its noise estimate
    offset = run_deck(ROOT / "benches" / "comparator_offset.sp", "comparator_offset", out, header, netlist)
    need(offset, ["offset_mv"], "comparator_offset")
    noise = run_deck(ROOT / "benches" / "comparator_noise.sp", "comparator_noise", out, header, netlist)
    need(noise, ["noise_mv"], "comparator_noise")

    # Refer the OTA's white noise to one integration sample over the closed loop's noise bandwidth
    c3 = (caps["c3p"] + caps["c3n"]) / 2
    c5 = (caps["c5p"] + caps["c5n"]) / 2
    beta = c3 / (c3 + c5 + ota["ota_cin"])
    params = {}
    for suffix in ("", "_slow"):
        bandwidth = math.pi / 2 * beta * ota[f"ota_funity{suffix}"]
        params[f"ota_gain{suffix}"] = 10 ** (ota[f"ota_gain_db{suffix}"] / 20)
        params[f"ota_offset{suffix}"] = ota[f"ota_offset{suffix}"]
        params[f"ota_noise{suffix}"] = ota[f"ota_density{suffix}"] * math.sqrt(bandwidth)
    params["comparator_offset"] = offset["offset_mv"] / 1000
    params["comparator_noise"] = noise["noise_mv"] / 1000
    params.update(caps)
    params["csum"] = ota["ota_cin"]
    for side in "pn":
        for i in range(8):
            params[f"dac_weight_{side}_{i}"] = dac[f"dac_weight_{side}_{i}"]
    params["dac_gain"] = (dac["dac_gain_p"] + dac["dac_gain_n"]) / 2
    params["temperature"] = temperature + 273.15
    return params


def write_params(params, out, corner, seed):
    """Write the model's parameter files for 1 MHz and for 125 kHz, and return their paths"""
    paths = []
    for suffix, rate in (("", "1 MHz"), ("_slow", "125 kHz")):
        lines = [f"# model parameters at {rate} from block runs at {corner}, mismatch seed {seed or 'none'}",
                 "# ota_noise and comparator_noise are .noise estimates"]
        for name, value in params.items():
            if name.endswith("_slow"):
                continue
            value = params.get(f"{name}{suffix}", value)
            lines.append(f"{name} = {value:.9g}")
        path = Path(out) / f"block_params{suffix}.txt"
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs for the model's parameters")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (args.out and header and netlist):
        sys.exit("model blocks: SIGNOFF_HEADER, SIGNOFF_NETLIST and an output folder are needed")
    out = Path(args.out)
    try:
        params = measure(out, header, netlist, float(os.environ.get("SIGNOFF_TEMP", "27")))
    except BlockError as error:
        sys.exit(f"model blocks: {error}")
    write_params(params, out, os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_SEED"))
    for name, value in params.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
