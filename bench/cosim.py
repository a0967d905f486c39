import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "bench" / "wavrix_ctrl_cosim.sv"
LIBRARY = "wavrix_ctrl_cosim.so"

# Verilator options, to which vlnggen adds -fpic and its own shim
OPTIONS = ["--timescale", "1ps/1ps", "--top-module", "wavrix_ctrl_cosim", "--build-jobs", "1", "-y", str(ROOT / "rtl")]

# ngspice and d_cosim can report these and still exit 0
FAILURES = (r"Timestep too small", r"aborted", r"(?m)^\s*Error", r"error:", r"Undefined parameter",
            r"Cannot open shared library", r"failed to load simulation binary", r"no entry function",
            r"impossible delay", r"output in the past", r"simulated event is in the past", r"queue overflow")


class CosimError(RuntimeError):
    pass


def build(folder, preset_band=None):
    """The logic as a d_cosim library in folder, where the decks that load it must run.

    With preset_band, the logic starts in LOCKED on that ten-bit band instead of from reset.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / LIBRARY
    library.unlink(missing_ok=True)
    shutil.rmtree(folder / "wavrix_ctrl_cosim_obj_dir", ignore_errors=True)

    # vlnggen names the library after the first .v file and runs Verilator in the current folder
    source = folder / "wavrix_ctrl_cosim.v"
    shutil.copyfile(TOP, source)
    defines = [] if preset_band is None else [f"-DPRESET_BAND={int(preset_band)}"]
    command = ["ngspice", "vlnggen", "--", *OPTIONS, *defines, source.name]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise CosimError(f"ngspice not found: {error}") from error
    log = folder / "vlnggen.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"%Error|%Warning", result.stdout + result.stderr) or not library.is_file():
        raise CosimError(f"vlnggen did not build {library}; see {log}")
    return library


def check_log(text, name):
    failed = [pattern for pattern in FAILURES if re.search(pattern, text)]
    if failed:
        raise CosimError(f"ngspice run {name} failed ({failed[0]})")
