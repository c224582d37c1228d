"""Sweep of rho and width: optimum, bounds, limits and the length law."""

import copy

import numpy as np
import pytest

from kisaro import fit, kits, model, noise, sweep

KIT = kits.load("sky130")
FIT = fit.load(KIT.fit_file)
FRONT = noise.FrontEnd(cdet=2e-12)
TPEAK = 200e-9
CURRENT = 35e-6
NEAR = 1e-4


def kit_with(section, key, value):
    settings = copy.deepcopy(KIT.settings)
    settings[section][key] = value
    return kits.Kit(KIT.name, settings)


def grid(scores, least=None, **dropped_points):
    """A 5 x 5 sweep with the given ENC_mfb and the points each reason dropped.

    The least bound equals ENC_mfb, so that every point is decided, unless given.
    """
    rho, width = np.meshgrid(np.geomspace(0.01, 1, 5), np.geomspace(1e-6, 1e-4, 5),
                             indexing="ij")
    dropped = {reason: np.zeros((5, 5), bool) for reason in sweep.REASONS}
    for reason, points in dropped_points.items():
        for point in points:
            dropped[reason][point] = True
    return sweep.Sweep(rho=rho, width=width, length=np.full((5, 5), 1e-6),
                       enc_mfb=np.array(scores, float), enc_crrc=2 * np.array(scores, float),
                       enc_least=np.array(scores if least is None else least, float),
                       flicker_low=np.full((5, 5), 6e-35), parallel=3.2e-35, dropped=dropped)


def scores_with(*points):
    """ENC of 100 e- everywhere but at the given (point, value) pairs."""
    scores = np.full((5, 5), 100.0)
    for point, value in points:
        scores[point] = value
    return scores


def width_for(length, rho, current=CURRENT):
    """Total width at which the current law puts the point at the given length."""
    device = sweep.device_at(FIT["lengths"], length)
    product = length * device.esat * device.cox * device.vsat
    return current * (1 + rho) / (rho**2 * product)


def evaluate(kit, rho, width, current=CURRENT):
    length, dropped, _ = sweep.evaluate(FIT, kit, current, np.atleast_1d(rho),
                                           np.atleast_1d(width), FRONT, TPEAK)
    return length, dropped


def position(index):
    return tuple(int(i) for i in index)


def fitted_entry(length):
    return next(entry for entry in FIT["lengths"] if entry["length"] == pytest.approx(length))


# The optimum

@pytest.mark.parametrize("first, second", [(5.0, 6.0), (6.0, 5.0)])
def test_optimum_picks_the_lesser_of_two_candidates(first, second):
    result = grid(scores_with(((1, 3), first), ((3, 1), second)))
    index, bounds = sweep.optimum(result)
    expected = (1, 3) if first < second else (3, 1)
    print(f"* ENC {first:g} e- at (1, 3), {second:g} e- at (3, 1): optimum at {position(index)}")
    assert position(index) == expected
    assert bounds == []


@pytest.mark.parametrize("point, axis", [((0, 2), "rho"), ((4, 2), "rho"),
                                         ((2, 0), "width"), ((2, 4), "width")])
def test_optimum_on_an_edge_fails(point, axis):
    print(f"* least ENC at {point}, on the edge of the {axis} grid")
    with pytest.raises(sweep.SweepError, match=f"edge of the {axis} grid"):
        sweep.optimum(grid(scores_with((point, 50.0))))


@pytest.mark.parametrize("point", [(1, 2), (3, 2), (2, 1), (2, 3)])
def test_optimum_one_step_inside_the_edge_holds(point):
    index, _ = sweep.optimum(grid(scores_with((point, 50.0))))
    print(f"* least ENC at {point}, one step inside the edge: optimum at {position(index)}")
    assert position(index) == point


# Points where the bound's lowest frequency decides the ENC

def test_decided_points_keep_the_optimum():
    scores = scores_with(((2, 2), 50.0))
    least = scores * (1 - 0.99 * 0.01)
    index, _ = sweep.optimum(grid(scores, least))
    print(f"* every least bound 0.99 % below ENC_mfb: optimum at {position(index)}")
    assert position(index) == (2, 2)


def test_undecided_optimum_fails():
    scores = scores_with(((2, 2), 50.0))
    least = scores.copy()
    least[2, 2] = 50.0 * (1 - 1.01 * 0.01)
    print("* least bound at the optimum 1.01 % below its ENC_mfb")
    with pytest.raises(sweep.SweepError, match=r"not decided at 1 Hz.*rho 0\.1, W 10 um"):
        sweep.optimum(grid(scores, least))


@pytest.mark.parametrize("first, second", [(30.0, 40.0), (40.0, 30.0)])
def test_undecided_rival_below_the_optimum_fails(first, second):
    scores = scores_with(((2, 2), 50.0))
    least = scores.copy()
    least[1, 3], least[3, 1] = first, second
    rho = "0.03162" if first < second else "0.3162"
    print(f"* rivals with least bounds {first:g} e- and {second:g} e- beside an optimum of "
          f"50 e-: the message names the one at rho {rho}")
    with pytest.raises(sweep.SweepError, match=f"rho {rho}.* from {min(first, second):g} e-"):
        sweep.optimum(grid(scores, least))


def test_undecided_point_that_cannot_beat_the_optimum_passes():
    scores = scores_with(((2, 2), 50.0), ((1, 3), 80.0))
    least = scores.copy()
    least[1, 3] = 51.0
    index, _ = sweep.optimum(grid(scores, least))
    print(f"* an undecided point whose least bound is 51 e- beside 50 e-: optimum at "
          f"{position(index)}")
    assert position(index) == (2, 2)


@pytest.mark.parametrize("af, fails", [(1.99, False), (2.01, True)])
def test_flicker_exponent_just_each_side_of_2(af, fails):
    lengths = copy.deepcopy(FIT["lengths"])
    for entry in lengths:
        entry["af"] = af
    device = sweep.device_at(lengths, 0.25e-6)
    rho, width = np.array([0.08]), np.array([110e-6])
    print(f"* af {af}: {'fails' if fails else 'passes'}")
    if fails:
        with pytest.raises(sweep.SweepError, match="not below 2"):
            sweep.enc(device, rho, CURRENT, width, FRONT, TPEAK)
    else:
        assert sweep.enc(device, rho, CURRENT, width, FRONT, TPEAK)["mfb"][0] > 0


# Bounds that hold the optimum

@pytest.mark.parametrize("lower, higher", [("headroom", "valid"), ("valid", "headroom")])
def test_binding_names_a_dropped_neighbour_with_lower_enc(lower, higher):
    scores = scores_with(((2, 2), 50.0), ((1, 2), 40.0), ((3, 2), 60.0))
    bounds = sweep.binding(grid(scores, **{lower: [(1, 2)], higher: [(3, 2)]}), (2, 2))
    print(f"* {lower} dropped a neighbour at 40 e-, {higher} one at 60 e-: bound {bounds}")
    assert bounds == [lower]


# Each limit, just past it and just inside

# The committed kit allows 20 um, but the fit stops at 8 um
@pytest.mark.parametrize("limits_um, limit_um, outward", [(None, 0.15, -1), (None, 8.0, 1),
                                                          ([0.3, 3.0], 0.3, -1),
                                                          ([0.3, 3.0], 3.0, 1)])
def test_length_limit(limits_um, limit_um, outward):
    kit = kit_with("limits", "length_um", limits_um) if limits_um else KIT
    targets = limit_um * 1e-6 * np.array([1 + outward * NEAR, 1 - outward * NEAR])
    width = np.array([width_for(target, 0.1) for target in targets])
    length, dropped = evaluate(kit, np.full(2, 0.1), width)
    print(f"* length limit {limit_um:g} um: {length[0] * 1e6:.6g} um past it, "
          f"{length[1] * 1e6:.6g} um inside")
    # Past the fit the length follows the end slope, not the held constants
    assert outward * (length[0] - limit_um * 1e-6) > 0
    assert length[1] == pytest.approx(targets[1], rel=NEAR / 10)
    assert list(dropped["length"]) == [True, False]


def test_width_limit():
    minimum = KIT.finger_width_range[0]
    width = np.array([minimum * (1 - NEAR), minimum * (1 + NEAR)])
    _, dropped = evaluate(KIT, np.full(2, 0.1), width, current=1e-6)
    print(f"* widths {width[0] * 1e6:.6g} and {width[1] * 1e6:.6g} um against "
          f"{minimum * 1e6:g} um")
    assert list(dropped["width"]) == [True, False]


def test_rho_max_at_a_fitted_length():
    length = 3e-6
    rho_max = fitted_entry(length)["rho_max"]
    rho = np.array([rho_max * (1 + NEAR), rho_max * (1 - NEAR)])
    width = np.array([width_for(length, value) for value in rho])
    found, dropped = evaluate(KIT, rho, width)
    print(f"* rho {rho[0]:.6g} and {rho[1]:.6g} against rho_max {rho_max:.6g} at 3 um")
    assert found == pytest.approx(length, rel=NEAR / 10)
    assert np.all((CURRENT / width > FIT["density_range"][0])
                  & (CURRENT / width < FIT["density_range"][1]))
    assert list(dropped["valid"]) == [True, False]


def headroom_need(kit, length, current, width):
    """Saturation voltages of the input device and the cascode at ff hot, with the margin."""
    lengths = [{**entry["headroom"], "length": entry["length"]} for entry in FIT["lengths"]]
    names = ("vth", "esat", "vsat", "cox", "n")

    def hot(at_length):
        values = {name: float(sweep.interpolate(lengths, name, at_length)) for name in names}
        return model.Device(length=at_length, cov=0.0, cgdo=0.0,
                            temperature=kit.headroom_temperature, **values)

    device, cascode = hot(length), hot(kit.cascode_length)
    rho = model.rho_from_current(device, current, width)
    cascode_rho = model.rho_from_current(cascode, current, kit.cascode_width)
    return model.vdsat(device, rho) + model.vdsat(cascode, cascode_rho) \
        + model.MARGIN_SATURATION


@pytest.mark.parametrize("offset, short", [(-0.5e-3, True), (0.5e-3, False)])
def test_headroom_limit(offset, short):
    rho, length = 0.3, 0.5e-6
    width = width_for(length, rho)
    found, _ = evaluate(KIT, rho, width)
    need = headroom_need(KIT, float(found[0]), CURRENT, width)
    fraction = (need + offset) / KIT.headroom_vsupply
    _, dropped = evaluate(kit_with("headroom", "output_fraction_of_vdd", fraction), rho, width)
    print(f"* need {need * 1e3:.2f} mV, output at {(need + offset) * 1e3:.2f} mV: "
          f"dropped {bool(dropped['headroom'][0])}")
    assert bool(dropped["headroom"][0]) is short


# Errors of the whole sweep

@pytest.mark.parametrize("power, cdet, rho_range, width_range, message", [
    (0.0, 2e-12, (0.01, 10.0), None, "power must be positive"),
    (-42e-6, 2e-12, (0.01, 10.0), None, "power must be positive"),
    (42e-6, 0.0, (0.01, 10.0), None, "detector capacitance must be positive"),
    (42e-6, 2e-12, (1.0, 0.5), None, "rho grid must rise"),
    (42e-6, 2e-12, (0.01, 10.0), (10e-6, 10e-6), "width grid must rise"),
    (42e-6, 2e-12, (0.0, 10.0), None, "rho grid must rise"),
])
def test_run_refuses(power, cdet, rho_range, width_range, message):
    print(f"* power {power:g} W, cdet {cdet:g} F, rho {rho_range}, width {width_range}")
    with pytest.raises(sweep.SweepError, match=message):
        sweep.run(FIT, KIT, power, noise.FrontEnd(cdet=cdet), TPEAK, rho_range=rho_range,
                  width_range=width_range, points=5)


# Length from the product

def test_length_rises_with_the_product():
    width = np.geomspace(1e-3, 1e-7, 50)
    length, inside = sweep.length_for(FIT["lengths"], CURRENT, 0.1, width)
    print(f"* lengths {length[0] * 1e6:.3g} to {length[-1] * 1e6:.3g} um as the width falls, "
          f"{int(inside.sum())} of 50 inside the fit")
    assert np.all(np.diff(length) > 0)
    assert inside.any() and not inside.all()


def test_falling_product_fails():
    lengths = copy.deepcopy(FIT["lengths"])
    for entry in lengths:
        entry["esat"] = 1e5 * (1e-6 / entry["length"]) ** 2
    print("* Esat falling as 1 / L^2, so L Esat Cox vsat falls with L")
    with pytest.raises(sweep.SweepError, match="does not rise with length"):
        sweep.length_for(lengths, CURRENT, 0.1, np.array([10e-6]))
