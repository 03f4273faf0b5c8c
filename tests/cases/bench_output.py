import re
import subprocess

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NO_FLIP = "X did not follow A on both edges"


class BenchOutputError(Exception):
    pass


# the deck and its log are left in the folder, whatever ngspice exits with
def run_ngspice(folder, name, deck, timeout):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchOutputError(f"ngspice did not run on {path}: {error}")
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return result


def run_deck(folder, name, deck, timeout):
    result = run_ngspice(folder, name, deck, timeout)
    if result.returncode != 0:
        raise BenchOutputError(f"ngspice exited with {result.returncode} on {folder / name}.sp, "
                               f"see {folder / name}.log")
    return result.stdout + result.stderr


def read_figures(output, where):
    # figures, measures that found no crossing, and whether X failed to follow A
    figures, missed, said_no_flip = {}, [], False
    for line in output.splitlines():
        measure = re.match(r"^Error: measure\s+(\w+)\s", line)
        if measure:
            missed.append(measure.group(1))
            continue
        if re.search(r"error", line, re.I):
            raise BenchOutputError(f"ngspice reported {line.strip()!r} on {where}")
        if line.strip() == NO_FLIP:
            said_no_flip = True
            continue
        match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        key, text = match.groups()
        if not NUMBER.fullmatch(text):
            raise BenchOutputError(f"{where}: {key} printed as {text!r}")
        if key in figures:
            raise BenchOutputError(f"{where}: {key} printed twice")
        figures[key] = float(text)
    return figures, missed, said_no_flip
