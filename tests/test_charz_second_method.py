# Characteriser against an analytic calculation

import math

import pytest
from scipy.optimize import brentq

from sc12t.charz import config, deck, ngspice, results

CASES = config.ROOT / "tests" / "cases" / "charz"
NETLIST = CASES / "rcinv.spice"
INPUT_FARADS, OHMS, LEAK_OHMS = 5e-15, 10e3, 1e9


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """rcinv at the typical corner, from one ngspice run."""
    corner = next(corner for corner in config.corners() if corner.process == "tt")
    cell = config.cell("rcinv", NETLIST, CASES / "library.toml")
    item = deck.Deck(cell, corner, config.settings(), NETLIST)
    folder = tmp_path_factory.mktemp("worker0")
    values, _, _ = ngspice.run(item.text(), folder, "rcinv", item.expected())
    return item, results.collect(item, values)


def ramp_response(vdd, ramp, tau):
    """Falling output of a first-order stage after a rising input ramp: (delay, 80% to 20% slew)."""

    def volts(time):
        if time <= ramp:
            return vdd - vdd / ramp * (time - tau * (1 - math.exp(-time / tau)))
        return volts(ramp) * math.exp(-(time - ramp) / tau)

    def crossing(share):
        return brentq(lambda time: volts(time) - share * vdd, 0, ramp + 40 * tau, xtol=1e-16)

    return crossing(0.5) - ramp / 2, crossing(0.2) - crossing(0.8)


def test_delay_and_slew_match_the_first_order_response(characterised):
    item, result = characterised
    slew, load = 2, 2
    tau = OHMS * item.loads[load]
    delay, out_slew = ramp_response(item.vdd, item.ramp(item.slews[slew]), tau)
    print(f"tau {tau * 1e12:.1f} ps: delay {delay * 1e12:.2f} ps, slew {out_slew * 1e12:.2f} ps from the first-order response")
    (tables,) = result.arcs
    assert tables.arc.sense == "negative_unate"
    for edge in ("rise", "fall"):
        print(f"{edge}: delay {tables.delay[edge][slew, load] * 1e12:.2f} ps, slew {tables.slew[edge][slew, load] * 1e12:.2f} ps")
        assert tables.delay[edge][slew, load] == pytest.approx(delay, rel=0.01, abs=0.5e-12)
        assert tables.slew[edge][slew, load] == pytest.approx(out_slew, rel=0.01, abs=0.5e-12)


def test_capacitance_is_the_input_capacitor(characterised):
    _, result = characterised
    for edge in ("rise", "fall"):
        assert result.capacitance["A"][edge] == pytest.approx(INPUT_FARADS, rel=0.01)


def test_energy_is_the_charge_split_between_supply_and_ground(characterised):
    item, result = characterised
    (tables,) = result.arcs
    vdd, load = item.vdd, item.loads[3]

    # Ground takes back the input capacitor's charge on a rising input, and gives it on a falling one
    falling = (INPUT_FARADS - load) * vdd ** 2 / 2
    rising = (-INPUT_FARADS - load) * vdd ** 2 / 2
    print(f"energy from the charges: {falling * 1e15:.3f} fJ falling, {rising * 1e15:.3f} fJ rising")
    assert tables.energy["fall"][1, 3] == pytest.approx(falling, rel=0.01, abs=0.02e-15)
    assert tables.energy["rise"][1, 3] == pytest.approx(rising, rel=0.01, abs=0.02e-15)


def test_leakage_is_the_resistor_power(characterised):
    item, result = characterised
    assert len(result.leakage) == 2
    for when, watts in result.leakage:
        assert watts == pytest.approx(item.vdd ** 2 / LEAK_OHMS, rel=0.01), when
