# Cost of the drawn wiring resistance

import argparse
import json
import os
import re
import subprocess
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
FIGURES = [("sparam", "s21_7g_db", "S21 at 7 GHz (dB)"), ("sparam", "s21_min_db", "S21, least over 6 to 8 GHz (dB)"),
           ("sparam", "s11_max_db", "S11, greatest over 6 to 8 GHz (dB)"),
           ("noise", "nf_7g_db", "NF at 7 GHz (dB)"), ("noise", "nf_max_db", "NF, greatest over 6 to 8 GHz (dB)")]


class CostError(Exception):
    pass


def read_lines(path):
    if not os.path.isfile(path):
        raise CostError(f"{path} is missing")
    lines = []
    for raw in open(path):
        if raw.startswith("+") and lines:
            lines[-1] = lines[-1].rstrip("\n") + " " + raw[1:]
        else:
            lines.append(raw)
    return lines


# Read the terminal nets of each schematic device
def schematic_devices(path, cell):
    devices, inside = {}, False
    for line in read_lines(path):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = (nodes[-1], nodes[:-1])
    if not devices:
        raise CostError(f"{path}: no devices in {cell}")
    return devices


# Find which node of an instance line stands for a schematic device's terminal
def terminal_position(model, nodes, schematic_model, schematic_nodes, role):
    if model != schematic_model:
        return None
    if model in MOS_MODELS:
        drain, gate, source = schematic_nodes[:3]
        if nodes[1] != gate or sorted((nodes[0], nodes[2])) != sorted((drain, source)):
            return None
        net = {"d": drain, "g": gate, "s": source}[role]
        return 1 if role == "g" else (0 if nodes[0] == net else 2)
    if model == "cap_cmim" and nodes[:2] == schematic_nodes[:2]:
        return {"top": 0, "bottom": 1}[role]
    return None


# Write a copy of the extracted netlist with each net's reduced network in place
def wire_netlist(figures, schematic, source, target):
    lines = read_lines(source)
    renamed = {}
    added = []
    for net, figure in figures.items():
        nodes = {"origin": net}
        for number, group in enumerate(sorted(figure["terminals"])):
            nodes[group] = f"{net}_wire{number}"
            for label in group.split("+"):
                name, _, role = label.rpartition(".")
                if name not in schematic:
                    raise CostError(f"{net}: terminal {label} names no schematic device, so it can't be placed")
                renamed.setdefault(name, []).append((net, role, nodes[group]))
        for number, (first, second, ohms) in enumerate(figure["network"]):
            added.append(f"Rwire_{net}_{number} {nodes[first]} {nodes[second]} {ohms:.6g}\n")

    # Move each terminal on its new node
    placed = set()
    output = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            model, pins = nodes[-1], list(nodes[:-1])
            for name, moves in renamed.items():
                schematic_model, schematic_nodes = schematic[name]
                for net, role, node in moves:
                    position = terminal_position(model, nodes[:-1], schematic_model, schematic_nodes, role)
                    if position is not None and pins[position] == net:
                        pins[position] = node
                        placed.add((name, role, net))
            if pins != nodes[:-1]:
                params = [word for word in words[1:] if "=" in word]
                line = " ".join([words[0]] + pins + [model] + params) + "\n"
        if words and words[0].lower() == ".ends":
            output += added
        output.append(line)
    missing = [f"{name}.{role} on {net}" for name, moves in renamed.items() for net, role, _ in moves
               if (name, role, net) not in placed]
    if missing:
        raise CostError(f"{source} has no instance for {', '.join(missing)}")
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write("* lna_input, extracted, with the drawn wiring resistance of tools/wiring.py\n")
        handle.writelines(output)
    return len(added)


def wire_config(config, netlist, wired, target):
    text = open(config).read()
    pattern = re.compile(r'^(extracted\s*=\s*")' + re.escape(netlist) + r'(")', re.MULTILINE)
    text, count = pattern.subn(lambda match: match.group(1) + wired + match.group(2), text)
    if count != 1:
        raise CostError(f"{config} names {netlist} {count} times, not once")
    with open(target, "w") as handle:
        handle.write(text)


def simulate(config, bench, corner):
    print(f"wiring_cost: signoff sim {config} {bench} --corner {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"],
                            capture_output=True, text=True)
    prefix = f"{bench} {corner}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]

    # Take a row that misses its limit as a result, since signoff sim exits 1 for it
    unmeasured = "not measured" in result.stdout
    if result.returncode not in (0, 1) or unmeasured or len(lines) != 1:
        raise CostError(f"signoff sim {config} {bench} failed (exit {result.returncode}):\n"
                        f"{result.stdout}{result.stderr}")
    values = {}
    for item in lines[0][len(prefix):].split(","):
        key, _, number = item.strip().partition("=")
        try:
            values[key] = float(number)
        except ValueError:
            raise CostError(f"{bench}: unreadable figure '{item.strip()}'")
    return values


def main():
    parser = argparse.ArgumentParser(description="S21 and NF with and without the drawn wiring resistance")
    parser.add_argument("--figures", default="build/wiring/figures.json")
    parser.add_argument("--config", default="signoff/budlna.toml")
    parser.add_argument("--netlist", default="build/extracted/lna_input.merged.spice")
    parser.add_argument("--schematic", default="circuits/lna_input.sp")
    parser.add_argument("--cell", default="lna_input")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--work", default="build/wiring")
    args = parser.parse_args()
    try:
        if not os.path.isfile(args.figures):
            raise CostError(f"{args.figures} is missing (make wiring writes it)")
        with open(args.figures) as handle:
            figures = json.load(handle)
        wired = os.path.join(args.work, "lna_input.wired.spice")
        config = os.path.join(args.work, "wired.toml")
        count = wire_netlist(figures, schematic_devices(args.schematic, args.cell), args.netlist, wired)
        print(f"wiring_cost: wrote {wired} with {count} wiring resistors on {len(figures)} nets", flush=True)
        wire_config(args.config, args.netlist, wired, config)

        results = {}
        for bench in sorted({bench for bench, _, _ in FIGURES}):
            results[bench] = (simulate(args.config, bench, args.corner), simulate(config, bench, args.corner))
        rows = []
        for bench, key, label in FIGURES:
            without, with_wiring = (values.get(key) for values in results[bench])
            if without is None or with_wiring is None:
                raise CostError(f"{bench} printed no {key}")
            rows.append((label, without, with_wiring))
    except CostError as error:
        print(f"wiring_cost: {error}", file=sys.stderr)
        return 2

    print()
    print(f"| Figure, {args.corner} | Without wiring R | With wiring R | Difference |")
    print("|---|---|---|---|")
    for label, without, with_wiring in rows:
        print(f"| {label} | {without:.3f} | {with_wiring:.3f} | {with_wiring - without:+.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
