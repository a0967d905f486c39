import subprocess
from pathlib import Path


class VerilateError(RuntimeError):
    pass


def build(sources, top, folder, include_dirs=(), defines=None, options=(), simulator="verilator"):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top").unlink(missing_ok=True)
    sources = [Path(source).resolve() for source in sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise VerilateError("missing source: " + ", ".join(missing))
    if simulator == "icarus":
        return build_icarus(sources, top, folder, include_dirs, defines, options)
    if simulator != "verilator":
        raise VerilateError(f"unknown simulator {simulator}")

    command = ["verilator", "--binary", "--timing", "--assert", "-j", "1",
               "--top-module", top, "--Mdir", str(folder / "obj"), "-o", top]
    command += [f"-I{Path(directory).resolve()}" for directory in include_dirs]
    for name, value in (defines or {}).items():
        command.append(f"-D{name}" if value is None else f"-D{name}={value}")
    command += list(options)
    command += [str(source) for source in sources]

    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise VerilateError(f"verilator not found: {error}") from error
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise VerilateError(f"verilator failed for {top} (exit {result.returncode}):\n{result.stderr[-4000:]}")
    binary = folder / "obj" / top
    if not binary.is_file():
        raise VerilateError(f"verilator wrote no binary {binary}")
    (folder / "top").write_text(f"verilator {top}\n")
    return binary


def build_icarus(sources, top, folder, include_dirs, defines, options):
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-I{Path(directory).resolve()}" for directory in include_dirs]
    for name, value in (defines or {}).items():
        command.append(f"-D{name}" if value is None else f"-D{name}={value}")
    command += list(options)
    command += [str(source) for source in sources]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise VerilateError(f"iverilog not found: {error}") from error
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise VerilateError(f"iverilog failed for {top} (exit {result.returncode}):\n{result.stderr[-4000:]}")
    (folder / "top").write_text(f"icarus {top}\n")
    return image


# both simulators may print these and still exit 0 after a $error or a failed assertion
FAILURES = ("%Error", "%Fatal", "Assertion failed", "ERROR:", "FATAL:")


def run(folder, arguments=()):
    folder = Path(folder).resolve()
    try:
        simulator, top = (folder / "top").read_text().split()
    except (FileNotFoundError, ValueError) as error:
        raise VerilateError(f"nothing built in {folder}") from error
    if simulator == "icarus":
        image = folder / f"{top}.vvp"
        command = ["vvp", "-n", str(image), *arguments]
    else:
        image = folder / "obj" / top
        command = [str(image), *arguments]
    if not image.is_file():
        raise VerilateError(f"missing {image}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0:
        raise VerilateError(f"{top} exited {result.returncode}:\n{text[-4000:]}")
    for marker in FAILURES:
        if marker in text:
            raise VerilateError(f"{top} reported {marker}:\n{text[-4000:]}")
    return result.stdout


MODEL_FOLDER = Path(__file__).resolve().parent
MODEL_SOURCES = [MODEL_FOLDER / name for name in (
    "bias_model.sv", "ccro_model.sv", "selcnt_model.sv", "pfd_model.sv", "cp_model.sv", "lf_model.sv",
    "vcwin_model.sv", "wavrix_model.sv")]


def stage_parameters(parameter_file, folder):
    source = Path(parameter_file)
    if not source.is_file():
        raise VerilateError(f"missing parameter file {source}")
    include = Path(folder) / "include"
    include.mkdir(parents=True, exist_ok=True)
    (include / "wavrix_parameters.svh").write_text(source.read_text())
    return include


def build_model_bench(parameter_file, folder, bench, top):
    """A testbench around the model and the control logic, on one parameter file, built into folder/build."""
    folder = Path(folder)
    include = stage_parameters(parameter_file, folder)
    rtl = sorted((Path(__file__).resolve().parents[1] / "rtl").glob("*.sv"))
    if not rtl:
        raise VerilateError("no RTL in rtl/")
    build(MODEL_SOURCES + rtl + [bench], top, folder / "build", [include])
    return folder / "build"
