# =============================================================================
# test_jitter.py  sensitivity, noise and jitter arithmetic on known answers
# =============================================================================
import math
import struct

import numpy as np
import pytest

from ametap import jitter, slavepath

PER = 2e-9


# ---- crossings ----
def test_cubic_crossing_of_a_coarsely_sampled_sine():
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(4.0, 10.0, 600))
    v = 0.6 + 0.6 * np.sin(2 * np.pi * t / 500.0)
    exact_up = 500.0 * np.arange(1, 9)
    up = jitter.crossings_cubic(t, v, 0.6, True)
    up = up[(up > 400) & (up < 4100)]
    assert np.max(np.abs(up - exact_up[:len(up)])) < 0.02
    down = jitter.crossings_cubic(t, v, 0.6, False)
    down = down[(down > 400) & (down < 4100)]
    assert np.max(np.abs(down - (exact_up[:len(down)] + 250.0))) < 0.02


def test_cubic_crossing_with_too_few_samples_fails():
    with pytest.raises(ValueError):
        jitter.crossings_cubic(np.arange(3.0), np.arange(3.0), 1.0)


def square(t, delay, period=2000.0, high=1000.0):
    return np.where(np.mod(t - delay, period) < high, 1.2, 0.0)


def test_edge_chain_follows_one_edge_through_the_nodes():
    t = np.arange(0.0, 8000.0, 1.0)
    delays = [100.0, 130.0, 1175.0, 1210.0]       # the third node inverts
    edges = [jitter.clean_edges(t, square(t, d), 0.6, 500.0, 20.0) for d in delays]
    chain = jitter.edge_chain(edges, 2050.0, 1000.0)
    assert chain == pytest.approx([2100.0, 2130.0, 2175.0, 2210.0], abs=0.6)


def test_edge_chain_with_a_missing_edge_fails():
    t = np.arange(0.0, 8000.0, 1.0)
    edges = [jitter.clean_edges(t, square(t, 100.0), 0.6, 500.0, 20.0), np.array([500.0, 9000.0])]
    with pytest.raises(ValueError):
        jitter.edge_chain(edges, 2050.0, 1000.0)


def test_a_bump_over_the_level_counts_as_its_first_crossing():
    t = np.arange(0.0, 8000.0, 0.5)
    v = square(t, 100.0)
    v[(t >= 3102.0) & (t < 3104.0)] = 1.2          # a kick carries the falling edge back up
    edges = jitter.clean_edges(t, v, 0.6, 500.0, 20.0)
    assert len(edges) == 8
    assert np.min(np.abs(edges - 3100.0)) < 0.6


def test_a_runt_fails_the_clean_edges():
    t = np.arange(0.0, 8000.0, 1.0)
    v = square(t, 100.0)
    v[(t > 3500) & (t < 3560)] = 1.2
    with pytest.raises(ValueError):
        jitter.clean_edges(t, v, 0.6, 500.0, 20.0)


# ---- netlist ----
NETLIST = """
* ---- a NAND with its select inverter, and an inverter
.subckt nandsel a c y vdd vss
XPA  y  a   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pull-up
XPB  y  s   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA  y  a   m   vss sg13_lv_nmos w=1u l=0.13u ng=1
XNB  m  s   vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
XPS  s  c   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XNS  s  c   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends nandsel
.subckt inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=2
Cw y vss 2f
.ends inv
"""
TOP = ["Xg in sel mid vdd 0 nandsel", "Xi mid out vdd 0 inv", "Cl out 0 5f"]


def flat():
    return jitter.flatten(TOP, jitter.parse_subckts(NETLIST))


def test_flatten_names_nets_as_ngspice_does():
    devices = {d.name: d for d in flat()}
    assert len(devices) == 8
    nb = devices["xg.xnb"]
    assert (nb.d, nb.g, nb.s, nb.b) == ("xg.m", "xg.s", "0", "0")
    assert nb.params == "w=1u l=0.13u ng=1"
    assert devices["xi.xp"].d == "out" and devices["xi.xp"].g == "mid"


def test_flatten_with_a_port_count_slip_fails():
    with pytest.raises(ValueError):
        jitter.flatten(["Xg in sel mid vdd nandsel"], jitter.parse_subckts(NETLIST))


def test_stage_takes_the_stack_and_the_select_driver():
    fixed = {"in", "sel", "mid", "out"}
    main, drivers, free = jitter.stage(flat(), "mid", fixed)
    assert {d.name for d in main} == {"xg.xpa", "xg.xpb", "xg.xna", "xg.xnb"}
    assert {d.name for d in drivers} == {"xg.xps", "xg.xns"}
    assert free == {"xg.m", "xg.s"}
    assert jitter.held_nets("mid", main + drivers, free) == {"mid", "in", "sel"}
    main, drivers, free = jitter.stage(flat(), "out", fixed)
    assert {d.name for d in main} == {"xi.xp", "xi.xn"} and not drivers and not free


def test_stage_of_an_undriven_node_fails():
    with pytest.raises(ValueError):
        jitter.stage(flat(), "in", {"in", "mid", "out"})


def test_copy_holds_every_outer_net_and_names_devices_by_place():
    fixed = {"in", "sel", "mid", "out"}
    main, drivers, free = jitter.stage(flat(), "mid", fixed)
    bias = {"mid": 0.61, "in": 0.4, "sel": 1.2}
    lines = jitter.copy_lines("k3", "mid", main + drivers, free, bias)
    assert lines[0] == "Vhk3 k3_mid 0 dc 0.610000"
    sources = {line.split()[1]: float(line.split()[-1]) for line in lines if line.startswith("V")}
    assert sources == {"k3_mid": 0.61, "k3_in": 0.4, "k3_sel": 1.2}
    devices = [line for line in lines if line.startswith("xk3d")]
    assert len(devices) == 6 and devices[0].startswith("xk3d0 k3_mid k3_in vdd vdd sg13_lv_pmos")
    with pytest.raises(ValueError):
        jitter.copy_lines("k3", "mid", main + drivers, free, {"mid": 0.6, "in": 0.4})


def test_edge_nodes_follow_the_coarse_code():
    nodes = [n for n, _ in slavepath.edge_nodes((3, 9))]
    assert nodes[4:12] == ["xus.xc.f1", "xus.xc.f2", "xus.xc.f3", "xus.xc.b3",
                           "xus.xc.r3", "xus.xc.r2", "xus.xc.r1", "xus.r"]
    assert nodes[0] == "xrx.a" and nodes[-1] == "clk90" and len(nodes) == 12 + 2 * 3
    zero = [n for n, _ in slavepath.edge_nodes((0, 0))]
    assert zero[4:6] == ["xus.xc.b0", "xus.r"]
    with pytest.raises(ValueError):
        slavepath.edge_nodes((16, 0))


# ---- kicks ----
def test_kick_triangles_carry_their_charge():
    text = jitter.kick_pwl([100.0, 300.0], [1e-15, -2e-15], 2.0)
    pts = text.split()
    t = np.array([float(x.rstrip("p")) for x in pts[0::2]]) * 1e-12
    i = np.array([float(x) for x in pts[1::2]])
    early = t < 200e-12
    assert np.trapezoid(i[early], t[early]) == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert np.trapezoid(i[~early], t[~early]) == pytest.approx(-2e-15, rel=1e-9, abs=0)


def test_overlapping_kicks_fail():
    with pytest.raises(ValueError):
        jitter.kick_pwl([100.0, 103.0], [1e-15, 1e-15], 2.0)


def test_windows_reach_stage_delays_either_side():
    c = np.array([0.0, 40.0, 80.0, 200.0, 230.0])
    w = jitter.windows(c, 3.0)
    assert w[0] == pytest.approx((-80.0, 160.0))
    assert w[2] == pytest.approx((-160.0, 290.0))        # a slow stage reaches far back
    assert w[3] == pytest.approx((140.0, 320.0))         # the last takes its own delay after it
    with pytest.raises(ValueError):
        jitter.windows(c[::-1], 3.0)


def test_kick_offsets_fill_the_window_and_spread_over_the_rest():
    off = jitter.kick_offsets((100.0, 400.0), 2000.0, 16, 4)
    assert len(off) == 20 and off[0] == 100.0 and off[15] == 400.0
    assert np.all((off[16:] > 400.0) & (off[16:] < 2100.0))
    with pytest.raises(ValueError):
        jitter.kick_offsets((0.0, 2500.0), 2000.0, 16, 4)


def test_own_shift_reads_two_stages_on_less_two_back():
    d = np.array([0.0, 0.0, 0.0, 1.0, 1.0, 1.0, 3.0, 3.0, 3.0])
    assert jitter.own_shift(d, 2, 2) == pytest.approx(1.0)
    assert jitter.own_shift(d, 5, 2) == pytest.approx(2.0)
    assert jitter.own_shift(d, 7, 2) == pytest.approx(2.0)       # clk90 at most
    assert jitter.own_shift(d, 8, 2) == pytest.approx(0.0)       # clk90 read at itself
    with pytest.raises(ValueError):
        jitter.own_shift(d, 0, 2)


@pytest.mark.parametrize("values", [{"a": 3.0, "b": 7.5}, {"b": 7.5, "a": 3.0}])
def test_worst_picks_the_largest_in_either_order(values):
    assert jitter.worst(values) == ("b", 7.5)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        jitter.worst({})


# ---- combination ----
def rectangle(height, width, n=401):
    tau = np.linspace(0.0, PER * 0.9, n)
    h = np.where((tau >= 0.2 * PER) & (tau <= 0.2 * PER + width), height, 0.0)
    return tau, h


def test_cyclic_integral_joins_the_last_sample_to_the_first():
    tau = np.array([0.1, 0.4, 0.5]) * PER
    assert jitter.cyclic_integral(tau, np.ones(3), PER) == pytest.approx(PER, rel=1e-12, abs=0)
    assert jitter.cyclic_integral(tau, tau / PER, PER) == pytest.approx(0.25 * 0.3 * PER + 0.45 * 0.1 * PER
                                                             + 0.3 * 0.6 * PER, rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        jitter.cyclic_integral(np.array([0.0, 1.5 * PER]), np.ones(2), PER)


def test_white_variance_of_a_rectangle():
    tau = np.linspace(0.0, PER, 2001)[:-1]
    h = np.where((tau >= 0.5e-9) & (tau < 0.6e-9), 3e3, 0.0)
    s = 2e-23
    var = jitter.white_variance(tau, h, np.full(len(tau), s), PER)
    assert var == pytest.approx((3e3) ** 2 * s / 2 * 0.1e-9, rel=0.01, abs=0)


def test_white_noise_through_a_known_isf_matches_its_variance():
    """Seeded white noise of one-sided density s through h, edge by edge."""
    rng = np.random.default_rng(11)
    dt = 2e-12
    tau = np.arange(1000) * dt
    h = 4e3 * np.exp(-((tau - 0.7e-9) / 40e-12) ** 2)
    s = 5e-23 * (1 + 0.5 * np.sin(2 * np.pi * tau / PER))            # cyclostationary
    cycles = 4000
    i = rng.standard_normal((cycles, len(tau))) * np.sqrt(s / (2 * dt))
    shifts = (i * h).sum(axis=1) * dt
    var = jitter.white_variance(tau, h, s, PER)
    assert np.var(shifts) == pytest.approx(var, rel=0.06, abs=0)
    assert np.var(shifts) != pytest.approx(2 * var, rel=0.2, abs=0)


def test_flicker_adds_the_isf_with_its_sign():
    tau = np.linspace(0.0, PER, 2001)[:-1]
    one = np.where((tau >= 0.5e-9) & (tau < 0.6e-9), -2e3, 0.0)
    s = np.full((len(tau), 3), 1e-20) * np.array([1.0, 0.1, 0.01])   # 1/f at three frequencies
    psd = jitter.flicker_psd(tau, one, s, PER)
    assert psd == pytest.approx((2e3 * 0.1e-9) ** 2 * 1e-20 * np.array([1.0, 0.1, 0.01]), rel=0.01, abs=0)
    both = one - np.where((tau >= 0.7e-9) & (tau < 0.8e-9), -2e3, 0.0)   # a second half of the other sign
    assert np.max(jitter.flicker_psd(tau, both, s, PER)) < 1e-3 * np.max(psd)
    assert jitter.white_variance(tau, both, np.full(len(tau), 1e-23), PER) == pytest.approx(
        2 * jitter.white_variance(tau, one, np.full(len(tau), 1e-23), PER), rel=0.01, abs=0)


def test_negative_density_fails():
    tau, h = rectangle(1e3, 0.1 * PER)
    with pytest.raises(ValueError):
        jitter.white_variance(tau, h, -np.ones(len(tau)), PER)


@pytest.mark.parametrize("power", [0.0, -1.0, -2.0, -0.7])
def test_band_integral_of_power_laws(power):
    f = np.logspace(6, 8.5, 11)
    s = 1e-30 * (f / 1e6) ** power
    exact = (1e-30 * 1e6 * math.log(250.0) if power == -1 else
             1e-30 / (power + 1) * ((250e6 / 1e6) ** (power + 1) - 1) * 1e6)
    assert jitter.band_integral(f, s, 1e6, 250e6) == pytest.approx(exact, rel=1e-9, abs=0)


def test_band_outside_the_samples_fails():
    f = np.logspace(6, 8, 5)
    with pytest.raises(ValueError):
        jitter.band_integral(f, np.ones(5), 1e6, 250e6)
    with pytest.raises(ValueError):
        jitter.band_integral(f, np.zeros(5), 1e6, 1e7)


def test_phase_noise_of_a_known_timing_density():
    f0 = 500e6
    s_dt = 2.0 / (2 * math.pi * f0) ** 2              # S_phi = 2 rad^2/Hz, L = 1, 0 dBc/Hz
    assert jitter.phase_noise_dbc(f0, np.array([s_dt]))[0] == pytest.approx(0.0, abs=1e-9)
    assert jitter.phase_noise_dbc(f0, np.array([s_dt / 10]))[0] == pytest.approx(-10.0, abs=1e-9)


# ---- ngspice output ----
def raw(path, names, data, binary=True, announce=None):
    """A rawfile as ngspice writes a noise run's densities."""
    head = ["Title: * test", "Date: Wed Dec 23 04:07:11  2026", "Plotname: Noise Spectral Density Curves",
            "Flags: real", f"No. Variables: {announce or len(names)}", f"No. Points: {data.shape[0]}",
            "Variables:"]
    head += [f"\t{k}\t{n}\t{'frequency grid=3' if k == 0 else 'voltage-density'}"
             for k, n in enumerate(names)]
    if binary:
        body = b"Binary:\n" + struct.pack(f"<{data.size}d", *data.ravel())
    else:
        lines = []
        for p, row in enumerate(data):
            lines.append(f" {p}\t{row[0]:.10e}")
            lines += [f"\t{x:.10e}" for x in row[1:]]
        body = ("Values:\n" + "\n".join(lines) + "\n").encode()
    path.write_bytes(("\n".join(head) + "\n").encode() + body)
    return path


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xk0d0.nsg13_lv_pmos",
         "onoise_n.xk0d0.nsg13_lv_pmos_flicker", "onoise_n.xk0d0.nsg13_lv_pmos_flicker",
         "onoise_n.xk0d0.nsg13_lv_pmos_idid", "onoise_spectrum"]


def densities():
    f = np.array([1e6, 1e7])
    fl1, fl2, th = np.array([3e-11, 3e-11 / math.sqrt(10)]), np.array([4e-11, 4e-11 / math.sqrt(10)]), np.array([2e-12, 2e-12])
    total = np.sqrt(fl1 ** 2 + fl2 ** 2 + th ** 2)
    return np.stack([f, total, total, fl1, fl2, th, total], axis=1)


@pytest.mark.parametrize("binary", [True, False])
def test_device_noise_squares_the_amplitudes_and_splits_the_kinds(tmp_path, binary):
    names, data = jitter.read_raw(raw(tmp_path / "n.raw", NAMES, densities(), binary))
    freq, dev = jitter.device_noise(names, data)
    white, flicker = dev[("k0", 0)]
    assert freq == pytest.approx([1e6, 1e7])
    assert white == pytest.approx([4e-24, 4e-24], rel=1e-9, abs=0)
    assert flicker == pytest.approx([25e-22, 2.5e-22], rel=1e-9, abs=0)


def test_generators_that_miss_their_total_fail(tmp_path):
    d = densities()
    d[:, 2] *= 1.5
    names, data = jitter.read_raw(raw(tmp_path / "n.raw", NAMES, d))
    with pytest.raises(ValueError):
        jitter.device_noise(names, data)


def test_truncated_or_garbled_rawfiles_fail(tmp_path):
    p = raw(tmp_path / "n.raw", NAMES, densities())
    p.write_bytes(p.read_bytes()[:-9])
    with pytest.raises(ValueError):
        jitter.read_raw(p)
    with pytest.raises(ValueError):
        jitter.read_raw(raw(tmp_path / "m.raw", NAMES, densities(), announce=9))
    (tmp_path / "g.raw").write_text("Title: nothing\n")
    with pytest.raises(ValueError):
        jitter.read_raw(tmp_path / "g.raw")
    with pytest.raises(ValueError):
        jitter.read_raw(tmp_path / "none.raw")


def test_a_noise_run_without_devices_fails(tmp_path):
    names, data = jitter.read_raw(raw(tmp_path / "n.raw", ["frequency", "onoise_spectrum"],
                                      np.array([[1e6, 1e-12], [1e7, 1e-12]])))
    with pytest.raises(ValueError):
        jitter.device_noise(names, data)


def test_capacitance_from_current_and_slope():
    slope = np.array([0.0, 1e9, 2e10, 3e10, 2.5e10, 1e9])          # V/s
    current = 12e-15 * slope                                           # a 12 fF node
    current[-1] = 1e-3                                                 # a shallow instant is left out
    assert jitter.capacitance(current, slope) == pytest.approx(12e-15, rel=1e-9, abs=0)
    assert jitter.capacitance(-current, -slope) == pytest.approx(12e-15, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        jitter.capacitance(current, np.zeros(6))
