"""ngspice runs for the command benches"""
import re
import subprocess


class MeasurementError(RuntimeError):
    """A simulation that failed or left a figure out."""


def run(folder, name, text, tag):
    """Write a deck, run ngspice on it in batch mode and return its output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"{tag}: running ngspice on {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {name}.log")
    if re.search(r"^\s*Error", output, flags=re.MULTILINE):
        raise MeasurementError(f"ngspice reported an error, see {name}.log")
    if re.search(r"source stepping failed|Timestep too small|iteration limit reached", output):
        raise MeasurementError(f"an operating point did not converge, see {name}.log")
    return result.stdout


def figures(text, names, limit=1e3):
    """Each named figure printed exactly once as 'name = number', as floats."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name} is not a number: {found[0]!r}") from None
        if value != value or abs(value) > limit:
            raise MeasurementError(f"{name} = {value} is out of range")
        values[name] = value
    return values
