# ngspice runs of the command benches

import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"Timestep too small|simulation\(s\) aborted|^error:", re.M)
# Icarus's shim in d_cosim reports a time reversal when ngspice rejects a step
# that the engine has already passed, which voids any run with the engine in it
REVERSAL = r"time reversal"


def parse_figures(text):
    """Return every 'name = number' line of an ngspice log as a dict."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"unreadable value for {name}: {value!r}") from None
    return figures


def run_ngspice(deck_text, name, folder, environment, failure=FAILURE):
    """Run one deck in its folder and return its figures; any failure that the logs show raises."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    deck.write_text(deck_text)

    # Keep ngspice's notes on stderr out of the figures
    # Merged into one stream, a note can land inside a printed figure.
    with open(log, "w") as out, open(errors, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=out, stderr=err, timeout=1500)
    figures_text = log.read_text()
    if result.returncode != 0 or failure.search(figures_text + errors.read_text()):
        raise RuntimeError(f"{name} simulation failed, see {log} and {errors}")
    return parse_figures(figures_text)
