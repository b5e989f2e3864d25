# Law playback
import shutil

import numpy as np
import pytest

from plumbdelay import caps, devices, playback, spice, states
from plumbdelay.devices import SmoothLaw
from plumbdelay.playback import PlaybackError

PAIR = "nmos_w1480_l130_ng2+pmos_w2240_l130_ng2"

# Every term is well away from zero and the two laws differ in each, so a dropped term or a
# swapped device shows.
NMOS = SmoothLaw(B=9e-4, n=1.9, vth=0.45, K=0.6, m=0.8, lam=0.15, slope=0.07, dibl=0.05, knee=1.8)
PMOS = SmoothLaw(B=6e-4, n=1.7, vth=0.42, K=0.85, m=0.9, lam=0.3, slope=0.06, dibl=0.03, knee=2.3)

# (VGS, VDS) in magnitudes: saturation, linear, near V_M, subthreshold, reverse and z near 30
POINTS = [(1.2, 1.2), (0.9, 0.08), (0.6, 0.6), (0.3, 0.5), (1.0, -0.2), (0.5, -0.3), (2.4, 0.7)]
SUPPLY = 1.2


@pytest.fixture(scope="module")
def fitted(kit, tmp_path_factory):
    """sg13g2_inv_2's devices and pair fitted at tt in a folder of the module's own."""
    build = tmp_path_factory.mktemp("fit")
    print(f"measuring the planes of sg13g2_inv_2 and fitting it at tt into {build}", flush=True)
    caps.caps_corner(kit, "tt", ("sg13g2_inv_2",), build)
    devices.fit_corner(kit, "tt", ("sg13g2_inv_2",), build)
    return build / "fit" / "tt" / "devices.csv"


@pytest.fixture(scope="module")
def pair(kit):
    return next(p for p in devices.output_pairs(kit, ("sg13g2_inv_2",)) if p.label == PAIR)


@pytest.fixture(scope="module")
def laws(pair, fitted):
    print(f"laws of {PAIR} at tt from {fitted}")
    return playback.pair_laws("tt", pair, fitted.parents[2])


@pytest.fixture
def place(tmp_path, fitted):
    """Copy the fitted laws at tt, or write text in their place, where the playback reads them."""
    def put(text=None):
        path = tmp_path / "fit" / "tt" / "devices.csv"
        path.parent.mkdir(parents=True)
        if text is None:
            shutil.copyfile(fitted, path)
        else:
            path.write_bytes(text)
        return path
    return put


# the source expression against SmoothLaw.current
def point_lines(number, gate, drain):
    """One nMOS source with its source at ground and one pMOS source with its source at SUPPLY."""
    nmos = playback.drain_current("nmos", f"gn{number}", f"dn{number}", "0")
    pmos = playback.drain_current("pmos", f"gp{number}", f"dp{number}", "sp")
    return [f"vgn{number} gn{number} 0 {gate}", f"vdn{number} dn{number} 0 {drain}",
            f"bn{number} dn{number} 0 I = {nmos}",
            f"vgp{number} gp{number} 0 {SUPPLY - gate}", f"vdp{number} dp{number} 0 {SUPPLY - drain}",
            f"bp{number} sp dp{number} I = {pmos}"]


def test_source_current_at_points(kit, tmp_path):
    lines = ["* plumbdelay playback: B-source currents at fixed terminal voltages",
             playback.law_functions("nmos", NMOS), playback.law_functions("pmos", PMOS), f"vsp sp 0 {SUPPLY}"]
    vectors = []
    for number, (gate, drain) in enumerate(POINTS):
        lines += point_lines(number, gate, drain)
        vectors += [f"i(vdn{number})", f"i(vdp{number})"]
    lines += [".control", "set numdgt = 15", "op", f"wrdata points.dat {' '.join(vectors)}", ".endc", ".end"]
    spice.run(kit, "\n".join(lines) + "\n", tmp_path, "points.sp")
    measured = spice.read_wrdata(tmp_path / "points.dat", len(vectors))[0, 1::2]

    # flip the nMOS, whose current the drain source gives rather than takes
    measured[0::2] *= -1.0

    for number, (gate, drain) in enumerate(POINTS):
        for kind, law, current in (("nmos", NMOS, measured[2 * number]), ("pmos", PMOS, measured[2 * number + 1])):
            expected = float(law.current(gate, drain))
            print(f"{kind} at VGS {gate:+.2f} V, VDS {drain:+.2f} V: ngspice {current:+.9e} A, law {expected:+.9e} A")
            assert current == pytest.approx(expected, rel=1e-6)


# transfer curves at tt
def test_playback_follows_the_law_in_both_orders(kit, pair, laws, tmp_path):
    vdd = kit.corner("tt").vdd
    swapped = {pair.nmos.label: laws[pair.pmos.label], pair.pmos.label: laws[pair.nmos.label]}
    found = {}
    for order, chosen in (("fitted", laws), ("swapped", swapped)):
        vin, spice_out, playback_out = playback.transfer(kit, "tt", pair, chosen, tmp_path / order)
        law = devices.model_curve(chosen[pair.nmos.label], chosen[pair.pmos.label], vdd)
        found[order] = devices.switching_threshold(vin, playback_out)
        print(f"{order} laws: V_M {found[order]:.7f} V playback, {law.vm:.7f} V law, "
              f"{devices.switching_threshold(vin, spice_out):.7f} V kit")

        # The crossing between sweep points lies within 30 nV of the law's own at every corner.
        assert found[order] == pytest.approx(law.vm, abs=1e-6)

    # Swapping the laws mirrors the curve about half the supply, which is 11 mV away at tt.
    print(f"swapping the laws moves V_M by {(found['swapped'] - found['fitted']) * 1e3:+.2f} mV")
    assert found["swapped"] == pytest.approx(vdd - found["fitted"], abs=1e-6)
    assert abs(found["swapped"] - found["fitted"]) > 5e-3


def test_command_writes_figures_at_typical(tmp_path, capsys, place):
    place()
    assert playback.main(["--corner", "tt", "--cell", "sg13g2_inv_2", "--build", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed, end="")
    rows = (tmp_path / "report" / "playback_tt.csv").read_text().splitlines()
    assert len(rows) == 2 and rows[1].startswith(PAIR + ",tt,")
    assert f"playback tt {PAIR}: V_M" in printed


def test_compare_fails_past_the_bound(kit, pair, laws, tmp_path, monkeypatch):
    print("a deck whose nMOS law has B off by 1e-5 must leave the Python law past the bound")
    functions = playback.law_functions

    def nudged(kind, law):
        if kind == "nmos":
            law = SmoothLaw(**{**law.as_dict(), "B": law.B * (1 + 1e-5)})
        return functions(kind, law)

    monkeypatch.setattr(playback, "law_functions", nudged)
    with pytest.raises(PlaybackError, match=r"leaves the Python law by [-+]\d+\.\d+ uV.*past 1 uV"):
        playback.compare_pair(kit, "tt", pair, laws, tmp_path)


# fit files
def garble(text, value):
    """Put value in place of n in the pMOS row fitted with the pair."""
    lines = text.splitlines()
    column = lines[0].split(b",").index(b"n")
    device = lines[0].split(b",").index(b"device")
    for number, line in enumerate(lines):
        fields = line.split(b",")
        if fields[device].startswith(b"pmos") and PAIR.encode() in fields:
            fields[column] = value
            lines[number] = b",".join(fields)
    return b"\n".join(lines) + b"\n"


@pytest.mark.parametrize("name", ["missing", "garbled number", "not a number", "not text", "without the pair"])
def test_bad_fit_file_fails_with_one_line(tmp_path, capsys, name, place, fitted):
    text = fitted.read_bytes()
    if name == "missing":
        path = tmp_path / "fit" / "tt" / "devices.csv"
    elif name == "garbled number":
        path = place(garble(text, b"1.9.1"))
    elif name == "not a number":
        path = place(garble(text, b"nan"))
    elif name == "not text":
        path = place(bytes(range(256)))
    else:
        path = place(b"\n".join(line for line in text.splitlines() if PAIR.encode() not in line))
    print(f"fit file {name} at {path}")
    assert playback.main(["--corner", "tt", "--cell", "sg13g2_inv_2", "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    with capsys.disabled():
        print(error, end="")
    assert len(error.splitlines()) == 1 and error.startswith("playback: ")
    assert str(path) in error and "Traceback" not in error


# transient playback
def synthetic_plane(vdd, shift=0.0):
    """C_OO and C_OI planes whose four corners all differ, in farads, on an uneven grid over the
    stage's range; shift moves the V_O axis."""
    from plumbdelay import caps
    from plumbdelay.tables import Plane
    axis_in = np.array([0.0, 0.3, 0.45, 0.6, 0.9, vdd])
    axis_out = np.linspace(-0.3, vdd + 0.3, 13) + shift
    vin, vout = np.meshgrid(axis_in, axis_out, indexing="ij")
    coo = (2.4 + 0.2 * vin - 0.1 * vout + 0.05 * vin * vout) * 1e-15
    coi = (-2.2 + 0.15 * vin + 0.08 * vout) * 1e-15
    planes = {name: Plane(axis_in, axis_out, values) for name, values in (("coo", coo), ("coi", coi))}
    return caps.StagePlane(vdd, planes["coo"], planes["coi"], planes["coo"], planes["coi"])


def test_table_file_layout():
    plane = synthetic_plane(SUPPLY)
    lines = [line for line in playback.table_text(plane.coo, "test").splitlines() if not line.startswith("*")]
    columns, rows = int(lines[0]), int(lines[1])
    axis_in, axis_out = np.array(lines[2].split(), float), np.array(lines[3].split(), float)
    values = np.array([line.split() for line in lines[4:]], float)
    print(f"table: {columns} V_IN columns by {rows} V_O rows, margin {playback.TABLE_MARGIN * 1e3:g} mV")

    # each axis carried on by the margin with the edge values
    assert (columns, rows) == (plane.coo.axis_1.size + 2, plane.coo.axis_2.size + 2)
    assert axis_in[0] == pytest.approx(-playback.TABLE_MARGIN) and axis_in[-1] == pytest.approx(SUPPLY + 1e-3)
    assert values.shape == (rows, columns)

    # row j is V_O's j-th level, column i V_IN's i-th, in fF
    for i, j in ((1, 1), (1, rows - 2), (columns - 2, 1), (columns - 2, rows - 2), (0, 0), (columns - 1, rows - 1)):
        expected = plane.coo(axis_in[i], axis_out[j]) * 1e15
        assert values[j, i] == pytest.approx(expected, rel=1e-8)


def test_playback_against_the_solver_at_one_point(kit, pair, laws, fitted, tmp_path):
    from plumbdelay import bounds, caps, solver
    corner = kit.corner("tt")
    header = kit.header(corner)
    build = fitted.parents[2]
    plane = synthetic_plane(corner.vdd)
    caps.plane_path(build, "tt", "sg13g2_inv_2").parent.mkdir(parents=True, exist_ok=True)
    caps.write_plane(caps.plane_path(build, "tt", "sg13g2_inv_2"), plane)

    # 174 ps into 2 fF, where the coupling moves the output past the rail
    point = (0.174, 0.002)
    played = playback.transient(kit, corner, "sg13g2_inv_2", [point], tmp_path, build, workers=1)[point]
    node = solver.Node(corner.vdd, solver.LawCurrent(laws[pair.nmos.label], laws[pair.pmos.label], corner.vdd),
                       plane.coo, plane.coi)
    bound = bounds.integrator_bound()
    for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        delay, slew = solver.measure(node, point[1] * header.cap_unit, point[0] * header.time_unit, header,
                                     input_edge)
        for name, reference in ((f"cell_{output_edge}", delay), (f"{output_edge}_transition", slew)):
            value = played[name] * header.time_unit
            print(f"{name}: playback {value * 1e12:.4f} ps, solver {reference * 1e12:.4f} ps")
            assert not bound.misses(value, reference)


def test_playback_that_leaves_its_table_fails(kit, pair, laws, tmp_path):
    corner = kit.corner("tt")
    header = kit.header(corner)
    arc = states.arcs(kit, "sg13g2_inv_2")[0]

    # V_O from 0.1 V up leaves the output's low rail outside the table
    plane = synthetic_plane(corner.vdd, shift=0.4)
    tables = {filename: playback.table_text(getattr(plane, name), "short")
              for name, filename in playback.TABLES.items()}
    text = playback.transient_deck(kit, corner, header, arc, [(0.174, 0.002)], laws, pair)
    with pytest.raises(PlaybackError, match="left the capacitance plane"):
        playback._session(kit, text, tables, tmp_path, 1)


def test_playback_without_a_plane_fails(kit, fitted, tmp_path):
    from plumbdelay.caps import CapsError
    build = tmp_path / "build"
    shutil.copytree(fitted.parents[2] / "fit", build / "fit")
    with pytest.raises(CapsError, match="plane file .* not found"):
        playback.transient(kit, "tt", "sg13g2_inv_2", [(0.174, 0.002)], tmp_path / "run", build)
