import pathlib
import subprocess

import numpy as np

from measure.wave import MeasureError

from . import params as parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/kb_stage.sv", ROOT / "model/kb_stage_tb.sv", ROOT / "rtl/kb_wakeup.sv"]


def compile_model(folder):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "kb_stage_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run(folder, params, levels, first_bank="x", name="model"):
    """Convert one line level per conversion with a parameter set, and return the model's banks,
    codes, inputs and residues."""
    folder = pathlib.Path(folder).resolve()
    param_file = parameters.write(folder / f"{name}_params.txt", params, "the caller's parameter set")
    return run_file(folder, param_file, levels, first_bank, name)


def run_file(folder, param_file, levels, first_bank="x", name="model"):
    folder = pathlib.Path(folder).resolve()
    image = compile_model(folder)
    level_file = folder / f"{name}_levels.txt"
    level_file.write_text("".join(f"{level:.9f}\n" for level in levels))
    out = folder / f"{name}_conversions.txt"
    out.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-N", str(image), f"+params={pathlib.Path(param_file).resolve()}",
                             f"+levels={level_file}", f"+out={out}", f"+first_bank={1 if first_bank == 'x' else 0}"],
                            capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise MeasureError(f"the model run failed: {log.strip()[-400:]}")
    return read(out, len(levels))


def read(path, count):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["bank", "code", "vin", "residue"]:
        raise MeasureError(f"{path}: no header")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:]]).reshape(-1, 4)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if len(table) != count:
        raise MeasureError(f"{path}: {len(table)} conversions, {count} expected")
    return {"bank": table[:, 0] > 0.5, "code": table[:, 1].astype(int), "vin": table[:, 2], "residue": table[:, 3]}
