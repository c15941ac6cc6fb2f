"""Temperature coefficient of the res_xhigh_po body, applied by hand."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

# ngspice ignores a model's tc1 and tc2 on a resistor whose value is an expression, and the kit's
# res_xhigh_po body is one, so these decks carry a copy of the kit's resistor models with the body's
# expression multiplied by (1 + tc1 dT + tc2 dT^2) from the body's own .model line
SUBCKT = "sky130_fd_pr__res_xhigh_po"
MODELS = "models_resistors.spice"


class CoefficientError(RuntimeError):
    pass


def _one(pattern, text, what, flags=re.M):
    found = list(re.finditer(pattern, text, flags))
    if len(found) != 1:
        raise CoefficientError(f"expected one {what}, found {len(found)}")
    return found[0]


def _value(text):
    """A model value as an ngspice expression: braces become parentheses."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    return f"({text})"


def _subckt(models):
    """The res_xhigh_po subcircuit of the kit's resistor models, as a match."""
    return _one(rf"^\.subckt\s+{SUBCKT}\s.*?^\.ends\s+{SUBCKT}\s*$", models, f"{SUBCKT} subcircuit",
                re.M | re.S)


def body_coefficients(models):
    """tc1, tc2 and tnom of the res_xhigh_po body, as written in the kit's resistor models."""
    block = _subckt(models).group(0)
    model = _one(r"^\.model\s+resbody\s+r\s+(.*)$", block, "resbody model line").group(1)
    fields = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", model))
    missing = [key for key in ("tc1", "tc2", "tnom") if key not in fields]
    if missing:
        raise CoefficientError(f"the resbody model gives no {', '.join(missing)}")
    return _value(fields["tc1"]), _value(fields["tc2"]), float(fields["tnom"])


def scale_models(models, temp):
    """The kit's resistor models with the res_xhigh_po body scaled to its coefficients at temp (C).

    The body's own model is given zero coefficients, so that a simulator that does apply them does
    not apply them twice.
    """
    tc1, tc2, tnom = body_coefficients(models)
    delta = float(temp) - tnom
    factor = f"(1 + {tc1}*({delta:g}) + {tc2}*({delta:g})**2)"
    block = _subckt(models)
    text = block.group(0)
    body = _one(r"^(rbody\s+t1\s+t2\s+resbody\s+r\s*=\s*\{)", text, "rbody line")
    text = text[:body.end()] + factor + "*" + text[body.end():]
    model = _one(r"^\.model\s+resbody\s+r\s+.*$", text, "resbody model line")
    text = text[:model.start()] + ".model resbody r tc1 = 0 tc2 = 0 tnom = 25" + text[model.end():]
    return models[:block.start()] + text + models[block.end():]


def header_temp(header):
    return float(_one(r"^\.temp\s+(\S+)\s*$", header, ".temp line").group(1))


def scale_header(header, folder):
    """Writes the scaled resistor models into folder and returns the header that includes them."""
    line = _one(rf"^\.include\s+(\S*/{re.escape(MODELS)})\s*$", header, f".include of {MODELS}")
    source = pathlib.Path(line.group(1))
    if not source.is_file():
        raise CoefficientError(f"no file {source}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"scaled_{MODELS}"
    target.write_text(scale_models(source.read_text(), header_temp(header)))
    return header[:line.start()] + f".include {target.resolve()}" + header[line.end():]


def deck(header, netlist, bench, folder):
    """A bench deck on the scaled models: title, scaled header, cells, and the bench without its title."""
    body = pathlib.Path(bench).read_text().split("\n", 1)
    if len(body) < 2 or not body[0].startswith("*"):
        raise CoefficientError(f"{bench} has no title line")
    title = f"* {pathlib.Path(bench).stem} with the res_xhigh_po coefficient applied"
    return "\n".join([title, scale_header(header, folder), f".include {pathlib.Path(netlist).resolve()}",
                      body[1]])


def kit_init(root=None):
    """The kit's own ngspice settings (its spinit), which a run's .spiceinit must repeat: a .spiceinit in
    the run's folder takes the place of every other, and without ngbehavior=hsa the start-up bench ran
    about four times slower than in the flat view."""
    root = pathlib.Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / os.environ.get("PDK", "sky130A") / "libs.tech/ngspice/spinit"
    if not path.is_file():
        raise CoefficientError(f"no file {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("set ")]
    if "set ngbehavior=hsa" not in lines:
        raise CoefficientError(f"{path} sets no ngbehavior=hsa")
    return lines


def run(text, folder, timeout=1800):
    """Runs a deck in folder on one thread; returns its stdout, or fails with the log's tail."""
    folder = pathlib.Path(folder)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(kit_init() + ["set num_threads=1"]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    errors = re.findall(r"^.*(?:[Ee]rror|aborted|too small).*$", result.stdout + result.stderr, re.M)
    if result.returncode or errors:
        tail = "\n".join(errors[-5:] or (result.stdout + result.stderr).splitlines()[-5:])
        raise CoefficientError(f"ngspice failed in {folder}:\n{tail}")
    return result.stdout


def figures(stdout):
    """The 'name = value' lines that a deck prints."""
    return [(name, float(value)) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", stdout, re.M)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs a bench with the res_xhigh_po coefficient applied.")
    parser.add_argument("bench", type=pathlib.Path)
    parser.add_argument("--header", type=pathlib.Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=pathlib.Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", type=pathlib.Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "folder"):
        if getattr(args, name) is None:
            parser.error(f"no --{name}, and no SIGNOFF_{name.upper()} or SIGNOFF_DIR set")
    for path in (args.header, args.netlist, args.bench):
        if not path.is_file():
            parser.error(f"no file {path}")
    try:
        found = figures(run(deck(args.header.read_text(), args.netlist, args.bench, args.folder), args.folder))
    except CoefficientError as error:
        print(error, file=sys.stderr)
        return 1
    if not found:
        print(f"{args.bench} printed no figures; see {args.folder}/ngspice.log", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
