"""Fit of the behavioural model."""

import numpy as np
import pytest

from kabel import MeasurementError
from kabel.model import LINEAR, PORTS, START, core_admittance, fit_admittance, fit_transfer

GM = 55e-3
FREQUENCIES = np.linspace(1.4e9, 1.75e9, 15)

# A core unlike the starting point, so the fit has to move every element
CORE = dict(cin=1.8e-12, cgx=0.11e-12, rg=7.5, cgs=0.42e-12, cgt=10e-15, rbig=12e3,
            cbias=2.3e-12, gref=0.9e-3, gmb=12e-3, cn=0.25e-12, cs=0.26e-12, cst=28e-15,
            gt=0.3e-3, ct=0.8e-12, c1=1.3e-12, c2=0.5e-12, gout=0.12e-3, cdec=25e-12,
            rdamp=6.0, cdamp=12e-12)


# Transfer curve

def sweep(gm=GM, g2=0.19, g3=0.16, span=0.1, step=1e-3):
    offset = np.arange(-span, span + step / 2, step)
    current = 5.4e-3 + gm * offset + g2 * offset**2 + g3 * offset**3 + 0.05 * offset**4
    return 0.59 + offset, current


def test_transfer_reads_its_coefficients():
    vgs, current = sweep()
    transfer = fit_transfer(vgs, current, 0.59, 0.04)
    print(f"gm {transfer.gm:.6g} g2 {transfer.g2:.6g} g3 {transfer.g3:.6g}")
    assert transfer.gm == pytest.approx(GM, rel=1e-6)
    assert transfer.g2 == pytest.approx(0.19, rel=1e-4)
    assert transfer.g3 == pytest.approx(0.16, rel=1e-3)
    assert transfer.current == pytest.approx(5.4e-3, rel=1e-6)


def test_transfer_about_another_centre():
    # The same curve read 20 mV higher has the Taylor terms of that point.
    vgs, current = sweep()
    transfer = fit_transfer(vgs, current, 0.61, 0.04)
    x = 0.02
    print(f"gm {transfer.gm:.6g} g3 {transfer.g3:.6g}")
    assert transfer.gm == pytest.approx(GM + 2 * 0.19 * x + 3 * 0.16 * x**2 + 4 * 0.05 * x**3, rel=1e-6)
    assert transfer.g3 == pytest.approx(0.16 + 4 * 0.05 * x, rel=1e-3)


def test_transfer_refuses_a_short_sweep():
    vgs, current = sweep(span=0.02)
    with pytest.raises(MeasurementError, match="does not reach"):
        fit_transfer(vgs, current, 0.59, 0.04)


def test_transfer_refuses_a_kink():
    vgs, current = sweep()
    current = current + 1e-3 * np.abs(vgs - 0.59)
    with pytest.raises(MeasurementError, match="misses the DC sweep"):
        fit_transfer(vgs, current, 0.59, 0.04)


def test_transfer_refuses_garbled_data():
    vgs, current = sweep()
    current[10] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        fit_transfer(vgs, current, 0.59, 0.04)
    with pytest.raises(MeasurementError, match="one length"):
        fit_transfer(vgs[:-1], current, 0.59, 0.04)


def test_transfer_refuses_a_falling_curve():
    vgs, current = sweep()
    with pytest.raises(MeasurementError, match="not positive"):
        fit_transfer(vgs, -current, 0.59, 0.04)


# Admittance fit

def test_admittance_reads_its_elements():
    measured = core_admittance(CORE, FREQUENCIES, GM)
    print(f"fitting {len(LINEAR)} elements over {len(PORTS)} ports")
    parameters, error = fit_admittance(FREQUENCIES, measured, GM)
    print(f"RMS error {error:.2e}")
    assert error < 1e-6
    for name in LINEAR:
        assert parameters[name] == pytest.approx(CORE[name], rel=1e-3), name


def test_admittance_start_differs_from_the_core():
    # Guards the test above against a fit that never moves.
    assert all(abs(START[name] / CORE[name] - 1) > 0.04 for name in LINEAR)


def test_admittance_refuses_swapped_ports():
    measured = core_admittance(CORE, FREQUENCIES, GM)
    order = list(range(len(PORTS)))
    rfin, rfout = PORTS.index("rfin"), PORTS.index("rfout")
    order[rfin], order[rfout] = rfout, rfin
    swapped = measured[:, order][:, :, order]
    with pytest.raises(MeasurementError, match="misses"):
        fit_admittance(FREQUENCIES, swapped, GM)


def test_admittance_refuses_twice_the_gm():
    # A core whose gm is twice that of the DC sweep can't be fitted.
    measured = core_admittance(CORE, FREQUENCIES, 2 * GM)
    with pytest.raises(MeasurementError, match="misses"):
        fit_admittance(FREQUENCIES, measured, GM)


def test_admittance_refuses_garbled_data():
    measured = core_admittance(CORE, FREQUENCIES, GM)
    with pytest.raises(MeasurementError, match="shape"):
        fit_admittance(FREQUENCIES[:-1], measured, GM)
    measured[3, 1, 2] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        fit_admittance(FREQUENCIES, measured, GM)
