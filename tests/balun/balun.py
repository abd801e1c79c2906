#------------------------------------------------------------------------------
# balun.py  Marchand balun model, Touchstone reader and checks
#------------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import skrf
from skrf.circuit import Circuit
from skrf.media import DefinedGammaZ0

Z0 = 50.0

# The thesis chapter "Mixer Design with Marchand Balun" (section 3.2.2) has no
# figures in its text. Type I is wired as its S11 derivation reads (port 1
# couples to the shorted S2, and O1 loops with the shorted S3). Type IV is
# the wiring whose matrix equals the general column of its table 3.1.
# Section 2 turned end for end or with its lines exchanged gives the same
# matrix, and this wiring matches benches/marchand.spice.

# nets on a_near, a_far, b_near and b_far of each section
WIRING = {
    "I": (("port1", "junction", "short", "port2"),
          ("junction", "open", "port3", "short")),
    "IV": (("port1", "short", "join", "port2"),
           ("short", "short", "port3", "join")),
}

#------------------------------------------------------------------- model ----

def coupled_section(coupling, frequency, name):
    """Equal coupled lines, a quarter wave at the band centre.

    Ports in order: a_near, a_far, b_near, b_far.
    """
    modes = []
    for sign in (1, -1):
        ratio = (1 + sign * coupling) / (1 - sign * coupling)
        media = DefinedGammaZ0(frequency, z0_port=Z0, z0=Z0 * math.sqrt(ratio))
        modes.append(media.line(90, "deg").s)
    even, odd = modes

    s = np.zeros((len(frequency), 4, 4), complex)
    s[:, 0:2, 0:2] = s[:, 2:4, 2:4] = (even + odd) / 2
    s[:, 0:2, 2:4] = s[:, 2:4, 0:2] = (even - odd) / 2
    return skrf.Network(frequency=frequency, s=s, z0=Z0, name=name)


def marchand(kind, coupling, frequency):
    """Three-port Type I or IV balun of two equal coupled sections."""
    media = DefinedGammaZ0(frequency, z0_port=Z0, z0=Z0)
    nets = {}
    terminations = []

    # terminals by net
    for number, wiring in enumerate(WIRING[kind], start=1):
        section = coupled_section(coupling, frequency, f"section{number}")
        for port, net in enumerate(wiring):
            if net in ("short", "open"):
                load = getattr(media, net)(name=f"{net}_{number}_{port}")
                terminations.append([(section, port), (load, 0)])
            else:
                nets.setdefault(net, []).append((section, port))

    # ports first, in order, because the circuit numbers them as listed
    connections = []
    for number in (1, 2, 3):
        name = f"port{number}"
        port = Circuit.Port(frequency, name, z0=Z0)
        connections.append([(port, 0)] + nets.pop(name))
    connections += list(nets.values()) + terminations
    return Circuit(connections).network

#----------------------------------------------------------------- ngspice ----

def run_ngspice(deck, root, outputs, program="ngspice"):
    """Run a deck in batch from root; every output must be written anew."""
    path = shutil.which(program)
    if path is None:
        raise FileNotFoundError(f"{program} not found on PATH")
    for output in outputs:
        (Path(root) / output).unlink(missing_ok=True)

    # ngspice -b exits 0 after many deck errors, so its text is read too
    run = subprocess.run([path, "-b", str(deck)], cwd=root,
                         capture_output=True, text=True, timeout=120)
    text = run.stdout + run.stderr
    errors = [line for line in text.splitlines()
              if line.strip().lower().startswith("error")]
    if run.returncode != 0 or errors:
        raise RuntimeError(f"ngspice on {deck} exited {run.returncode}:\n"
                           + "\n".join(errors or text.splitlines()[-20:]))
    missing = [str(output) for output in outputs
               if not (Path(root) / output).is_file()]
    if missing:
        raise RuntimeError(f"ngspice on {deck} wrote no {', '.join(missing)}")

#-------------------------------------------------------------- touchstone ----

def read_s3p(path):
    """Three-port Touchstone file as a Network; any fault raises."""
    path = Path(path)
    text = path.read_text()

    # scikit-rf reads a file without an option line as MA, never as a fault
    options = [line for line in text.splitlines()
               if line.strip().startswith("#")]
    if len(options) != 1:
        raise ValueError(f"{path}: {len(options)} option lines, 1 expected")

    try:
        network = skrf.Network(str(path))
    except (ValueError, IndexError) as error:
        raise ValueError(f"{path}: {error}") from error
    if network.nports != 3:
        raise ValueError(f"{path}: {network.nports} ports, 3 expected")
    if len(network.f) == 0 or not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: no data or a value that is not finite")
    return network


def s_at(network, hz):
    """S matrix of a network at one of its frequencies."""
    index = np.flatnonzero(np.isclose(network.f, hz, rtol=1e-9, atol=0))
    if len(index) != 1:
        raise ValueError(f"{network.name}: no point at {hz:g} Hz")
    return network.s[index[0]]

#------------------------------------------------------------------ checks ----

def is_matched(s, tol):
    return bool(abs(s[0, 0]) <= tol)


def outputs_antiphase(s, tol):
    return bool(abs(s[1, 0] + s[2, 0]) <= tol)


def largest_difference(measured, reference):
    """Largest abs(dS) of two S matrices and the entry that holds it."""
    difference = np.abs(measured - reference)
    row, column = np.unravel_index(np.argmax(difference), difference.shape)
    return difference[row, column], f"S{row + 1}{column + 1}"


def compare(measured, reference, abs_tol, phase_tol, phase_floor):
    """Entries out of tolerance, one line each; phase in degrees.

    Phase is held only where abs(reference) >= phase_floor, since a null
    has no phase.
    """
    faults = []
    for (row, column), want in np.ndenumerate(reference):
        got = measured[row, column]
        name = f"S{row + 1}{column + 1}"
        if abs(got - want) > abs_tol:
            faults.append(f"{name} {got:.6g} against {want:.6g}, "
                          f"abs(dS) {abs(got - want):.3g} > {abs_tol:g}")
        if abs(want) >= phase_floor:
            phase = math.degrees(abs(np.angle(got / want)))
            if phase > phase_tol:
                faults.append(f"{name} phase off by {phase:.3g} deg "
                              f"> {phase_tol:g}")
    return faults
