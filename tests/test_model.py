import re
import shutil
from dataclasses import replace

import numpy as np
import pytest

from iwadcc import corners, linear, lock, loopdeck, modeldeck, spice
from iwadcc.measure import crossings

CORNER = corners.corner("tt")
FIT = modeldeck.Fit(p0=341e-12, p1=-4.48e-12, p2=6.4e-15, q0=-0.1035e-12, q1=5e-17, offset=0.0,
                    divider_delay=56e-12)
FORBIDDEN = ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing")


def subckt_ports(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    line = next(l for l in text.splitlines() if l.lower().startswith(".subckt"))
    tokens = line.split()
    ports = []
    for token in tokens[2:]:
        if token.lower().startswith("params:"):
            break
        ports.append(token)
    return tokens[1], ports


@pytest.mark.parametrize("block", loopdeck.BLOCKS)
def test_block_files_keep_the_wrapper_ports(block):
    name, ports = subckt_ports(loopdeck.BLOCK_FILES[block])
    assert name == f"model_{block}"
    assert ports == loopdeck.PORTS[block]


def test_every_deck_passes_the_measured_sub_unit_weights():
    fit = replace(FIT, w_half=0.47, w_quarter=0.23)
    line = " ".join(loopdeck.model_instance("dco", fit, 26, 4e-9))
    assert " w_half=0.47 w_quarter=0.23 " in line
    gains = linear.loop_gains(4.3e6, 6.5e9, 1e-12, 1.0)
    text = re.sub(r"\n\+ *", " ", modeldeck.deck(modeldeck.setup_for(CORNER, fit, 44, 20, gains)))
    assert " w_half=0.47 w_quarter=0.23 " in text
    assert "fine62 fine_half fine_quarter osc tap model_dco" in text


def test_every_digital_delay_is_set_in_picoseconds():
    models = 0
    for path in loopdeck.BLOCK_FILES.values():
        for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
            if not re.search(r"adc_bridge|dac_bridge|d_inverter|d_and|d_or|d_dff|d_fdiv", line):
                continue
            models += 1
            delays = re.findall(r"(?:delay|t_rise|t_fall)=(\S+)", line)
            assert delays, line
            for value in delays:
                assert re.search(r"\d+p\b|\d+p[+)}]|delay", value), line
    assert models >= 10


def test_oscillator_model_is_continuous_time_and_bounds_its_step():
    text = (loopdeck.BLOCK_FILES["dco"].parent / "dco.va").read_text()
    code = "\n".join(line.split("//")[0] for line in text.splitlines())
    for construct in FORBIDDEN:
        assert not re.search(rf"\b{construct}\s*\(", code), construct
    assert "$bound_step" in code and re.search(r"\bidt\s*\(", code)
    assert "ksupply" in code


def test_agreement_of_a_known_pair():
    base = 20e-12 * 0.8 ** np.arange(40)
    offset = base + 2e-12
    assert modeldeck.agreement_pct(base, offset) == pytest.approx(10.0)
    assert modeldeck.agreement_pct(offset, base, initial=base[0]) == pytest.approx(10.0)
    # a bump of 8 ps in one cycle is a quarter of it after the 4-cycle average
    bumped = base.copy()
    bumped[20] += 8e-12
    assert modeldeck.agreement_pct(base, bumped) == pytest.approx(10.0)


def test_agreement_refuses_garbled_trajectories():
    base = 20e-12 * 0.8 ** np.arange(40)
    with pytest.raises(lock.LockError):
        modeldeck.agreement_pct(base, base[:-1])
    with pytest.raises(lock.LockError):
        modeldeck.agreement_pct(base, np.where(np.arange(40) == 5, np.nan, base))
    with pytest.raises(lock.LockError):
        modeldeck.agreement_pct(np.zeros(40), base)
    with pytest.raises(lock.LockError):
        modeldeck.agreement_pct(base[:3], base[:3])


def test_register_writes_end_with_the_enable_and_keep_the_bypass_whole():
    gains = linear.loop_gains(4.3e6, 6.5e9, 1e-12, 1.0)
    setup = modeldeck.setup_for(CORNER, FIT, 44, 20, gains)
    writes = setup.writes()
    assert writes[-1][0] == 0 and writes[-1][1] & 1
    assert writes[-2] == (13, setup.bias_cycles)
    assert writes[0][1] & 0x20, "presets without search set the skip bit"
    assert not modeldeck.setup_for(CORNER, FIT, 44, 20, gains, search=True).writes()[0][1] & 0x20
    assert setup.release_edge() == setup.enable_edge() + 1 + setup.bias_cycles


def test_reference_jitter_is_seeded_and_the_anchor_moves_later_edges():
    gains = linear.loop_gains(4.3e6, 6.5e9, 1e-12, 1.0)
    setup = modeldeck.setup_for(CORNER, FIT, 44, 20, gains, ref_jitter=1e-12, seed=3, stop=400e-9)
    first, _ = modeldeck.reference_edges(setup)
    again, _ = modeldeck.reference_edges(setup)
    other, _ = modeldeck.reference_edges(replace(setup, seed=4))
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    assert 0.7e-12 < np.std(first - setup.t_first - setup.t_ref * np.arange(len(first))) < 1.3e-12
    moved = replace(setup, ref_jitter=0.0, anchor=setup.t_first + (setup.release_edge() + 1.5) * setup.t_ref)
    rises, _ = modeldeck.reference_edges(moved)
    k = moved.release_edge() + 1
    assert rises[k] == pytest.approx(moved.anchor)
    assert rises[k - 1] == pytest.approx(moved.t_first + (k - 1) * moved.t_ref)
    stepped, _ = modeldeck.reference_edges(replace(moved, step=(4, -20e-12)))
    assert np.allclose(stepped[:k + 4], rises[:k + 4]) and np.allclose(stepped[k + 4:] - rises[k + 4:], 20e-12)


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    if not loopdeck.COSIM.exists() or not loopdeck.DCO_OSDI.exists():
        pytest.fail("the logic library or the oscillator model is not built: run make build")
    copy = tmp_path_factory.mktemp("logic") / "logic.so"
    shutil.copy(loopdeck.COSIM, copy)
    return copy


TARGET = 6.5e9
COARSE = min(range(64), key=lambda c: abs(FIT.frequency(c, 32) - TARGET))
FINE = int(round(32 + (TARGET - FIT.frequency(COARSE, 32)) / FIT.fine_step(COARSE)))


def with_step(factor):
    """FIT with its fine step scaled by FACTOR and the frequency at the presets kept."""
    changed = replace(FIT, q0=FIT.q0 * factor, q1=FIT.q1 * factor)
    changed.p0 -= (factor - 1) * (FIT.q0 + FIT.q1 * COARSE) * FINE
    return changed


def step(folder, fit, logic, cycles=40):
    gains = loopdeck.Gains.for_fine_step(fit.fine_step(COARSE), start_gear=1)
    return modeldeck.model_errors(CORNER, fit, COARSE, FINE, gains, -20e-12, cycles, folder, cosim=logic, bias_cycles=2)


def test_agreement_of_two_model_runs_two_percent_apart(tmp_path, logic):
    """Two runs whose fine step differs by 2%, and one whose step is doubled: the measure must see the
    small change as small and the factor of 2 as larger."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    base = step(tmp_path, FIT, logic)
    assert base[0] == pytest.approx(-20e-12, abs=0.3e-12)
    assert abs(np.mean(base[-10:])) < 10e-12, "the model loop did not settle"
    assert with_step(1.02).frequency(COARSE, FINE) == pytest.approx(FIT.frequency(COARSE, FINE), rel=1e-12)
    assert with_step(1.02).fine_step(COARSE, FINE) == pytest.approx(1.02 * FIT.fine_step(COARSE, FINE), rel=1e-3)
    nearby = step(tmp_path, with_step(1.02), logic)
    doubled = step(tmp_path, with_step(2.0), logic)
    small = modeldeck.agreement_pct(base, nearby)
    large = modeldeck.agreement_pct(base, doubled)
    assert small < 20
    assert large > small


OSC_PERIOD = 150e-12


def divider_run(folder, n_div, delay, resets, lead=0, first=100e-12):
    """The model divider on a 150 ps pulse train, released first at FIRST and then toggled at RESETS
    (pairs of fall and rise times of div_rst_n). Returns the oscillator's and div's rising crossings."""
    nsel1, nsel0 = loopdeck.NSEL[n_div] >> 1, loopdeck.NSEL[n_div] & 1
    points = ["0 0"]
    for fall, rise in resets:
        points += [f"{fall:.6g} 0.7", f"{fall + 5e-12:.6g} 0", f"{rise:.6g} 0", f"{rise + 5e-12:.6g} 0.7"]
    points[1:1] = [f"{first:.6g} 0", f"{first + 5e-12:.6g} 0.7"]
    deck = [
        "model divider release",
        ".param vdd=0.7",
        f".include {loopdeck.BLOCK_FILES['divider']}",
        "vdd vdd 0 0.7",
        f"vosc osc 0 pulse(0 0.7 50p 2p 2p {OSC_PERIOD / 2 - 2e-12:.6g} {OSC_PERIOD:.6g})",
        f"vrst rst 0 pwl({' '.join(points)})",
        f"vsel1 s1 0 {0.7 * nsel1:g}",
        f"vsel0 s0 0 {0.7 * nsel0:g}",
        f"xdiv vdd 0 osc rst s1 s0 div divb model_divider delay={delay * 1e12:g}p lead={lead}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 0.25p {resets[-1][1] + 3 * n_div * OSC_PERIOD:.6g} 0 0.25p",
        "wrdata divider.txt v(osc) v(div) v(rst)", "quit", ".endc", ".end", "",
    ]
    spice.run("\n".join(deck), folder, timeout=120, log_name="divider")
    data = spice.load_wrdata(folder / "divider.txt")
    return (crossings(data["time"], data["v(osc)"], 0.35, "rise"), crossings(data["time"], data["v(div)"], 0.35, "rise"),
            crossings(data["time"], data["v(rst)"], 0.35, "rise"))


@pytest.mark.parametrize("n_div, delay, lead", [(26, 56e-12, 0), (22, 66e-12, 0), (22, 60e-12, 14), (26, 60e-12, 1)])
def test_divider_release_in_mid_count_gives_a_first_period_of_n_less_the_lead(tmp_path, n_div, delay, lead):
    """Releases after a reset 9 and 17 counts into a period: the first div edge comes N less the
    lead oscillator periods after the last oscillator edge before the release, and every later one N
    after it."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    span = n_div * OSC_PERIOD
    resets = []
    # the first release comes once the counters are parked, which takes a period at most
    start = 0.1e-9 + (n_div + 2) * OSC_PERIOD
    first = start
    for counted in (9, 17):
        fall = start + span + (counted + 0.5) * OSC_PERIOD
        rise = fall + 5 * span + 0.37 * OSC_PERIOD
        resets.append((fall, rise))
        start = rise
    osc, div, releases = divider_run(tmp_path, n_div, delay, resets, lead, first)
    assert len(releases) == 3
    for k, release in enumerate(releases):
        before = osc[osc < release][-1]
        end = releases[k + 1] if k + 1 < len(releases) else np.inf
        edges = div[(div > release) & (div < end)]
        assert edges.size >= 1, f"release {k}: no div edge"
        assert (edges[0] - delay - before) / OSC_PERIOD == pytest.approx(n_div - lead, abs=0.02), f"release {k}"
        if k == len(releases) - 1:
            assert np.allclose(np.diff(edges) / OSC_PERIOD, n_div, atol=0.02)
    # the reset falls mid-count, and once the counters are parked, a period after the reset at most,
    # no edge comes before the release
    for fall, rise in resets:
        assert not np.any((div > fall + (n_div + 1) * OSC_PERIOD) & (div < rise))


@pytest.mark.parametrize("offset", [0.0, 2.5e-12, -2.5e-12])
def test_the_model_detector_turns_at_its_offset(tmp_path, offset):
    """The detector behind the model buffer and divider, swept across its offset in 0.04 ps steps: a
    crossing read one time step late would move the turn by tenths of a picosecond."""
    if not loopdeck.DCO_OSDI.exists():
        pytest.fail("the oscillator model is not built: run make build")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    fit = replace(FIT, offset=offset)
    errors, calls = modeldeck.detector_calls(CORNER, fit, tmp_path, start=-1e-12, spacing=0.04e-12, cycles=51)
    assert errors[0] - offset == pytest.approx(-1e-12, abs=0.1e-12)
    assert np.allclose(np.diff(errors), 0.04e-12, atol=0.01e-12)
    assert lock.turn(errors, calls) == pytest.approx(offset, abs=0.1e-12)


def test_a_detector_turn_is_read_between_its_calls():
    errors = np.arange(-5, 6) * 0.1e-12
    assert lock.turn(errors, errors < 0.12e-12) == pytest.approx(0.15e-12)
    assert lock.turn(errors[::-1], errors[::-1] < -0.2e-12) == pytest.approx(-0.25e-12)
    with pytest.raises(lock.LockError):
        lock.turn(errors, np.where(np.arange(11) == 8, True, errors < 0))
    with pytest.raises(lock.LockError):
        lock.turn(errors, np.ones(11, dtype=bool))
    with pytest.raises(lock.LockError):
        lock.turn(errors, (errors < 0).astype(int))
    with pytest.raises(lock.LockError):
        lock.turn(errors[:-1], errors < 0)
