#------------------------------------------------------------------------------
# test_balun.py  Marchand balun model against table 3.1 and ngspice
#------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
import skrf

import balun

ROOT          = Path(__file__).resolve().parents[2]
DECK          = Path("tests/cases/balun/sparams.spice")
OUTPUTS       = {"I": Path("build/balun/marchand_t1.s3p"),
                 "IV": Path("build/balun/marchand_t4.s3p")}
DECK_COUPLING = {"I": math.sqrt(1 / 3), "IV": math.sqrt(2 / 3)}

F0        = 1e9
FREQUENCY = skrf.Frequency(1.0, 1.0, 1, unit="GHz")
SWEEP     = [0.2, 0.3, 0.4, 0.5, math.sqrt(1 / 3), 0.6, 0.7,
             math.sqrt(2 / 3), 0.9]

# limits, phase in degrees
EXACT       = 1e-9
SPICE_ABS   = 1e-3
SPICE_PHASE = 0.1
PHASE_FLOOR = 0.1

def built(kind, coupling):
    return balun.marchand(kind, coupling, FREQUENCY).s[0]

#--------------------------------------------------------------- table 3.1 ----
# Thesis chapter "Mixer Design with Marchand Balun", section 3.2.2

def lossless(kind, c):
    root = math.sqrt(1 - c**2)
    if kind == "I":
        d = 1 + c**2
        through, match, cross = 2j * c * root / d, (1 - c**2) / d, 2 * c**2 / d
        return np.array([[(1 - 3 * c**2) / d, through, -through],
                         [through, match, cross],
                         [-through, cross, match]])
    d = 2 - c**2
    through, match, cross = 2j * c * root / d, -c**2 / d, (2 * c**2 - 2) / d
    return np.array([[(2 - 3 * c**2) / d, through, -through],
                     [through, match, cross],
                     [-through, cross, match]])


def general(kind, c, t):
    if kind == "I":
        d = 1 + c**2
        s11 = -c**2 + t**4 / d
        s21 = -c * t + c * t**3 / d
        s22 = -t**2 + c**2 * t**2 / d
        s23 = c**2 - c**2 * t**2 / d
    else:
        d = 1 - t**2
        s11 = -t**2 - c**4 / d
        s21 = -t * c - c**3 * t / d
        s22 = -c**2 - c**2 * t**2 / d
        s23 = t**2 + t**2 * c**2 / d
    return np.array([[s11, s21, -s21],
                     [s21, s22, s23],
                     [-s21, s23, s22]])

#------------------------------------------------------------- closed form ----

@pytest.mark.parametrize("coupling", SWEEP)
@pytest.mark.parametrize("kind", ["I", "IV"])
def test_lossless_column(kind, coupling):
    difference, entry = balun.largest_difference(built(kind, coupling),
                                                 lossless(kind, coupling))
    assert difference <= EXACT, f"{entry} off by {difference:.3g}"


@pytest.mark.parametrize("coupling", SWEEP)
@pytest.mark.parametrize("kind", ["I", "IV"])
def test_general_column(kind, coupling):
    through = -1j * math.sqrt(1 - coupling**2)
    difference, entry = balun.largest_difference(
        built(kind, coupling), general(kind, coupling, through))
    assert difference <= EXACT, f"{entry} off by {difference:.3g}"

#------------------------------------------------------------ named points ----

@pytest.mark.parametrize("coupling", SWEEP)
@pytest.mark.parametrize("kind", ["I", "IV"])
def test_outputs_antiphase(kind, coupling):
    assert balun.outputs_antiphase(built(kind, coupling), EXACT)


def test_type1_matched():
    assert balun.is_matched(built("I", math.sqrt(1 / 3)), EXACT)


def test_type4_matched():
    assert balun.is_matched(built("IV", math.sqrt(2 / 3)), EXACT)


# C = sqrt(1/3): C^2 = 1/3 and sqrt(1 - C^2) = sqrt(2/3), so
# |S21| = 2 * sqrt(2/9) / (4/3) = 0.9428 / 1.3333 = 0.7071 (-3.01 dB)
def test_type1_split():
    s = built("I", math.sqrt(1 / 3))
    assert abs(s[1, 0]) == pytest.approx(0.7071, abs=1e-4)
    assert abs(s[2, 0]) == pytest.approx(0.7071, abs=1e-4)

#----------------------------------------------------------------- ngspice ----

@pytest.fixture(scope="session")
def spice():
    outputs = list(OUTPUTS.values())
    balun.run_ngspice(DECK, ROOT, outputs)
    return {kind: balun.read_s3p(ROOT / path)
            for kind, path in OUTPUTS.items()}


@pytest.mark.parametrize("kind", ["I", "IV"])
def test_ngspice_model(spice, kind):
    measured = balun.s_at(spice[kind], F0)
    reference = built(kind, DECK_COUPLING[kind])
    faults = balun.compare(measured, reference, SPICE_ABS, SPICE_PHASE,
                           PHASE_FLOOR)
    assert not faults, "\n".join(faults)


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="ngspice not found"):
        balun.run_ngspice(DECK, ROOT, [])

#--------------------------------------------------------------- bad cases ----

# C = 0.5: S11 = (1 - 0.75) / 1.25 = 0.2
def test_type1_mismatched():
    s = built("I", 0.5)
    assert s[0, 0] == pytest.approx(0.2, abs=EXACT)
    assert not balun.is_matched(s, 0.1)
    assert not balun.is_matched(s, 0.199)
    assert balun.is_matched(s, 0.201)


# Ports 2 and 3 exchanged and port 3 negated, so S21 = +S31
def test_outputs_swapped():
    s = built("I", math.sqrt(1 / 3))
    order = [0, 2, 1]
    swapped = s[np.ix_(order, order)]
    sign = np.diag([1, 1, -1])
    swapped = sign @ swapped @ sign
    assert swapped[1, 0] == pytest.approx(swapped[2, 0], abs=EXACT)
    assert not balun.outputs_antiphase(swapped, 0.1)


def test_antiphase_limit():
    s = built("I", math.sqrt(1 / 3))
    for offset, verdict in ((1.1e-3, False), (0.9e-3, True)):
        planted = s.copy()
        planted[2, 0] += offset
        assert balun.outputs_antiphase(planted, 1e-3) is verdict


def test_compare_abs_limit():
    s = built("I", math.sqrt(1 / 3))
    for offset, count in ((1.1e-3, 1), (0.9e-3, 0)):
        planted = s.copy()
        planted[0, 0] += offset
        faults = balun.compare(planted, s, SPICE_ABS, SPICE_PHASE, PHASE_FLOOR)
        assert len(faults) == count, faults


# S22 = 0.5 turned by 0.11 deg moves 0.5 * 0.00192 = 9.6e-4, inside the abs
# limit, so only the phase limit can see it
def test_compare_phase_limit():
    s = built("I", math.sqrt(1 / 3))
    for degrees, count in ((0.11, 1), (0.09, 0)):
        planted = s.copy()
        planted[1, 1] *= np.exp(1j * math.radians(degrees))
        faults = balun.compare(planted, s, SPICE_ABS, SPICE_PHASE, PHASE_FLOOR)
        assert len(faults) == count, faults
        assert all("S22 phase" in fault for fault in faults)


def test_compare_null_phase():
    s = built("I", math.sqrt(1 / 3))
    planted = s.copy()
    planted[0, 0] = -1e-4
    reference = s.copy()
    reference[0, 0] = 1e-4
    assert balun.compare(planted, reference, SPICE_ABS, SPICE_PHASE,
                         PHASE_FLOOR) == []


def test_largest_difference_order():
    s = built("IV", math.sqrt(2 / 3))
    for small, large, entry in (((0, 1), (2, 2), "S33"),
                                ((2, 2), (0, 1), "S12")):
        planted = s.copy()
        planted[small] += 2e-4
        planted[large] += 5e-4
        difference, name = balun.largest_difference(planted, s)
        assert difference == pytest.approx(5e-4, abs=1e-12)
        assert name == entry

#-------------------------------------------------------------- touchstone ----

GOOD = """\
! Marchand balun model, type I, at 1 GHz
# GHz S RI R 50
1.0 0 0 0 0.707107 0 -0.707107
    0 0.707107 0.5 0 0.5 0
    0 -0.707107 0.5 0 0.5 0
"""


def test_read_good(tmp_path):
    path = tmp_path / "good.s3p"
    path.write_text(GOOD)
    s = balun.s_at(balun.read_s3p(path), F0)
    assert s[1, 0] == pytest.approx(0.707107j)
    assert s[2, 1] == pytest.approx(0.5)


def test_read_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        balun.read_s3p(tmp_path / "marchand_t1.s3p")


@pytest.mark.parametrize("name, old, new", [
    ("letter", "0.707107 0 -0.707107", "0.7O7107 0 -0.707107"),
    ("columns", "0.5 0 0.5 0\n    0 -", "0.5 0 0.5\n    0 -"),
    ("blank", GOOD.split("\n", 2)[2], "1.0\n\n\n"),
    ("options", "# GHz S RI R 50\n", ""),
    ("nan", "0 0 0 0.707107", "0 nan 0 0.707107"),
])
def test_read_garbled(tmp_path, name, old, new):
    assert old in GOOD
    path = tmp_path / f"{name}.s3p"
    path.write_text(GOOD.replace(old, new, 1))
    with pytest.raises(ValueError):
        balun.read_s3p(path)


def test_read_no_point(tmp_path):
    path = tmp_path / "good.s3p"
    path.write_text(GOOD.replace("\n1.0 ", "\n2.0 "))
    with pytest.raises(ValueError, match="no point"):
        balun.s_at(balun.read_s3p(path), F0)
