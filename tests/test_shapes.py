# Input shapes: the straight ramp and the driver waveform of the spice library
import math
import tomllib
from pathlib import Path

import pytest

from plumbdelay import characterise, pins, spice, variants
from plumbdelay.characterise import DRIVER, RAMP, CharError, Shape
from plumbdelay.kit import ROOT
from plumbdelay.states import arcs

INV = "sg13g2_inv_2"


class Header:
    """A Liberty header with the thresholds the shapes read, in percent."""

    def __init__(self, low=20, high=80, derate=1.0, delay=50):
        self.low, self.high, self.derate, self.time_unit = low / 100, high / 100, derate, 1e-9
        self.delay_threshold = {"rise": delay / 100, "fall": delay / 100, "in_rise": delay / 100,
                                "in_fall": delay / 100}

    def slew_levels(self, edge):
        return self.low, self.high

    def slew_span(self, edge):
        return self.high - self.low


# the shapes by hand
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew", [0.0186, 0.7, 2.5074])
def test_driver_takes_the_slew_between_its_thresholds(edge, slew):
    header = Header()
    scale = DRIVER.scale(slew, header, edge)
    between = DRIVER.passes(0.8, edge) - DRIVER.passes(0.2, edge)
    print(f"driver, {edge}, {slew} ns: {scale:.4g} s a unit, 20 to 80 % over {abs(between):g} units")
    assert abs(between) * scale == pytest.approx(slew * 1e-9, rel=1e-12)
    assert DRIVER.crossing(slew, header, edge) == pytest.approx(1.0 * scale, rel=1e-12)
    assert DRIVER.length(slew, header, edge) == pytest.approx(3.0 * scale, rel=1e-12)
    assert DRIVER.settled(slew, header, edge) == pytest.approx(2.45 * scale, rel=1e-12)


def test_driver_between_other_thresholds():
    # 10 to 90 % of the driver lies from 0.39 to 1.87 units, so 1 ns takes 1/1.48 ns a unit
    header = Header(10, 90)
    print("driver at 10-90 %: 1 ns")
    assert DRIVER.scale(1.0, header, "rise") == pytest.approx(1e-9 / 1.48, rel=1e-12)
    assert DRIVER.scale(1.0, header, "fall") == pytest.approx(1e-9 / 1.48, rel=1e-12)


def test_falling_input_is_the_mirror():
    # the falling input passes 30 % of the swing where the rising one passes 70 %
    print("driver: a falling input at 30 % and a rising one at 70 %")
    assert DRIVER.passes(0.3, "fall") == pytest.approx(DRIVER.passes(0.7, "rise")) == pytest.approx(1.34)
    pairs = DRIVER.pwl(5e-11, 0.6, Header(), "fall", 1.2)
    assert pairs[0] == (0.0, 1.2) and pairs[1] == (5e-11, 1.2) and pairs[-1][1] == pytest.approx(0.0)
    assert pairs[-1][0] == pytest.approx(5e-11 + 3.0 * 0.6e-9)


@pytest.mark.parametrize("share, expected", [(0.0, 0.0), (0.15, 0.48), (0.5, 1.0), (0.99, 2.725), (1.0, 3.0)],
                         ids=["start", "off-grid", "delay", "last-interval", "end"])
def test_driver_interpolates_between_its_points(share, expected):
    print(f"driver at {share}: {DRIVER.at(share):.6g} units")
    assert DRIVER.at(share) == pytest.approx(expected, rel=1e-12, abs=1e-12)


def test_ramp_is_the_characterisation_ramp_exactly():
    header = Header()
    for slew in (0.0186, 0.6, 2.5074):
        for edge in ("rise", "fall"):
            assert RAMP.length(slew, header, edge) == characterise.ramp(slew, header, edge)
            assert RAMP.settled(slew, header, edge) == characterise.ramp(slew, header, edge)
            assert RAMP.crossing(slew, header, edge) == characterise.ramp(slew, header, edge) * 0.5
    full = characterise.ramp(0.6, header, "rise")
    assert full == pytest.approx(1e-9)
    assert RAMP.pwl(5e-11, 0.6, header, "rise", 1.2) == [(0.0, 0.0), (5e-11, 0.0), (5e-11 + full, 1.2)]


@pytest.mark.parametrize("points, match", [
    (((0.1, 0.0), (1.0, 1.0)), "start at time 0"),
    (((0.0, 0.0), (1.0, 0.9)), "end at share 1"),
    (((0.0, 0.0), (0.5, 0.6), (0.4, 0.7), (1.0, 1.0)), "both rise"),
    (((0.0, 0.0), (0.5, 0.6), (0.7, 0.6), (1.0, 1.0)), "both rise"),
], ids=["late-start", "short", "time-back", "flat"])
def test_garbled_shape_fails(points, match):
    print(f"shape: {points}")
    with pytest.raises(CharError, match=match):
        Shape("bad", points)


def test_unknown_shape_fails():
    with pytest.raises(CharError, match="not one of"):
        characterise.shape_named("nokit")
    with pytest.raises(variants.VariantError, match="not one of"):
        variants.input_shape("nokit")


def test_variants_take_their_shapes(tmp_path):
    assert variants.input_shape("spice") is DRIVER and variants.input_shape("formula") is RAMP
    assert characterise.char_folder(tmp_path, RAMP) == tmp_path / "char"
    assert characterise.char_folder(tmp_path, DRIVER) == tmp_path / "char-driver"


def test_signoff_takes_the_same_driver_waveform():
    # signoff re-simulates the spice library's arcs with [models] waveform, so it must be this shape
    config = tomllib.loads((ROOT / "signoff" / "spice.toml").read_text())
    print(f"signoff/spice.toml waveform: {config['models']['waveform']}")
    assert config["models"]["waveform"] == DRIVER.signoff()
    assert "capacitance" in config["models"]["differs"]


# the decks
def test_ramp_decks_keep_their_lines(kit):
    header = kit.header("tt")
    arc = arcs(kit, INV)[0]
    text = characterise.deck_text(kit, "tt", header, arc, [(0.0186, 0.001), (2.5074, 0.6)])
    print("deck: inv_2 under the ramp")
    assert "alter @vin[pwl] = [ 0 0 $&t0 0 $&t1 1.2 ]" in text and "alter @vin[pwl] = [ 0 1.2 $&t0 1.2 $&t1 0 ]" in text
    assert "integ i(vin) from=$&t0 to=$&t1" in text and "shape_t" not in text
    state = next(state for state in pins.pin_states(kit, "sg13g2_nand3_1")["A"] if not state.sensitising)
    text = pins.deck_text(kit, "tt", header, "A", [(state, 0.0186)], 1e-15)
    assert "alter @vin[pwl] = [ 0 0 $&t0 0 $&t1 1.2 ]" in text and "shape_t" not in text


def test_driver_deck_fills_every_placeholder(kit):
    header = kit.header("tt")
    arc = arcs(kit, INV)[0]
    text = characterise.deck_text(kit, "tt", header, arc, [(0.0186, 0.001), (2.5074, 0.6)], shape=DRIVER)
    print("deck: inv_2 under the driver waveform")
    assert not spice.PLACEHOLDER.search(text)
    assert "compose shape_v values 0 0.02 0.05" in text and "let pts = vector(32)" in text
    assert "integ i(vin) from=$&t0 to=$&th" in text
    state = next(state for state in pins.pin_states(kit, "sg13g2_nand3_1")["A"] if not state.sensitising)
    text = pins.deck_text(kit, "tt", header, "A", [(state, 0.0186)], 1e-15, shape=DRIVER)
    assert not spice.PLACEHOLDER.search(text) and "to=$&th" in text


# ngspice, against hand values
def run_deck(kit, tmp_path, shape, points, dut, name):
    header = kit.header("tt")
    arc = arcs(kit, INV)[0]
    text = characterise.deck_text(kit, "tt", header, arc, points, shape=shape,
                                  models=".lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice", dut=dut)
    deck, rows, _ = characterise._session(kit, text, tmp_path / name, len(points))
    found = characterise.readings(deck, rows, points)
    charge = characterise.pin_readings(deck, rows, points)
    return header, arc, found, charge


@pytest.mark.parametrize("shape", [RAMP, DRIVER], ids=["ramp", "driver"])
def test_ideal_inverter_reads_the_input_slew(kit, tmp_path, shape):
    # A voltage-controlled source whose output is the supply less the input is an inverter with no
    # delay, so the deck must read a delay of 0 and an output slew of the table slew on both edges.
    points = [(0.0186, 0.001), (0.7, 0.01)]
    header, _, found, _ = run_deck(kit, tmp_path, shape, points, "Eideal out 0 vdd in 1", "ideal")
    for (slew, load), entry in found.items():
        for edge in ("rise", "fall"):
            delay, out_slew, _, _ = entry[edge]
            print(f"{shape.name}, {slew} ns, {edge} input: delay {delay * 1e12:.4f} ps, slew {out_slew * 1e12:.4f} ps")
            assert abs(delay) < 1e-3 * slew * 1e-9
            assert out_slew == pytest.approx(slew * 1e-9, rel=1e-3)


@pytest.mark.parametrize("shape", [RAMP, DRIVER], ids=["ramp", "driver"])
def test_linear_capacitor_adds_itself_to_the_pin(kit, tmp_path, shape):
    # 10 fF from the input to ground adds 10 fF to the pin capacitance on both edges under either
    # definition: over the whole swing for the ramp, to the delay threshold over half of it for
    # the driver waveform
    points = [(0.0966, 0.0468)]
    header, arc, _, plain = run_deck(kit, tmp_path, shape, points, f"Xdut out in vdd 0 {INV}", "plain")
    _, _, _, loaded = run_deck(kit, tmp_path, shape, points, f"Xdut out in vdd 0 {INV}\nCextra in 0 10f", "loaded")
    before = characterise.pin_capacitance("plain", arc, 1.2, points[0], plain[points[0]], header, shape)
    after = characterise.pin_capacitance("loaded", arc, 1.2, points[0], loaded[points[0]], header, shape)
    for edge in ("rise", "fall"):
        print(f"{shape.name}, {edge}: {before[edge] * 1e15:.4f} fF, with 10 fF {after[edge] * 1e15:.4f} fF")
        assert after[edge] - before[edge] == pytest.approx(10e-15, rel=2e-3)


SECOND = """* inv_2 driving four inv_2 inputs, and a copy driving a linear capacitor of their pin capacitance
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
Vdd vdd 0 1.2
Vin in 0 PWL({pwl})
Xdrive gates in vdd 0 sg13g2_inv_2
{receivers}
Xcopy linear in vdd 0 sg13g2_inv_2
Clinear linear 0 {linear}
.control
set num_threads = 1
tran 0.2p {stop}
meas tran gates trig v(in) val=0.6 {edge}=1 targ v(gates) val=0.6 {out}=1
meas tran linear trig v(in) val=0.6 {edge}=1 targ v(linear) val=0.6 {out}=1
echo RESULT delays $&gates $&linear
quit
.endc
.end
"""


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_gives_a_drivers_delay_into_gates(kit, tmp_path, edge):
    # A second simulation of what the driver waveform's pin capacitance is for: inv_2 driving the A
    # pins of four inv_2, each switching 4 fF, against a copy driving a linear capacitor of four times
    # the pin capacitance that the arc deck measures for the receivers' edge at 0.0966 ns and
    # 4 fF. The delays must agree within 5 %. In a scratch run of the rising input, a linear
    # capacitor of the charge over the whole swing (the straight ramp's figure) read the delay
    # 16 % long, and one of twice the pin capacitance 38 % long.
    header = kit.header("tt")
    arc = arcs(kit, INV)[0]
    point = (0.0966, 0.004)
    pins_found = {}
    characterise.simulate(kit, "tt", arc, [point], workers=1, pins=pins_found, shape=DRIVER,
                          cache=tmp_path / "cache", runs=tmp_path / "runs", log=lambda text: None)
    ramp_found = {}
    characterise.simulate(kit, "tt", arc, [point], workers=1, pins=ramp_found, cache=tmp_path / "cache",
                          runs=tmp_path / "runs", log=lambda text: None)
    receiving = "fall" if edge == "rise" else "rise"
    capacitance = pins_found[point][receiving] * header.cap_unit
    full = ramp_found[point][receiving] * header.cap_unit
    pwl = " ".join(f"{t:.9g} {v:.9g}" for t, v in DRIVER.pwl(5e-11, point[0], header, edge, 1.2))
    receivers = "\n".join(f"Xr{n} out{n} gates vdd 0 sg13g2_inv_2\nCr{n} out{n} 0 4f" for n in range(4))
    text = SECOND.format(pwl=pwl, receivers=receivers, linear=f"{4 * capacitance:.6g}", stop="1.5n", edge=edge,
                         out="fall" if edge == "rise" else "rise")
    stdout = spice.run(kit, text, tmp_path / "second", "second.sp")
    (row,) = spice.results(stdout, tmp_path / "second" / "second.sp", ["delays"])
    gates, linear = row[1:]
    print(f"{edge} input: receivers' {receiving} capacitance {capacitance * 1e15:.4f} fF (over the whole swing "
          f"{full * 1e15:.4f} fF); delay into the gates {gates * 1e12:.3f} ps, into 4 x C {linear * 1e12:.3f} ps")
    assert full > 1.3 * capacitance
    assert linear == pytest.approx(gates, rel=0.05)


# the library's own record of its input shape
def test_library_writes_its_driver_waveform(kit):
    from plumbdelay import liberty
    header = kit.header("tt")
    templates = {"delay_2x2": ((0.1, 2.5), (0.001, 0.1)), "delay_3x2": ((0.0186, 0.7, 1.0), (0.001, 0.1))}
    lines = liberty.driver_waveform_lines(header, DRIVER, templates)
    text = "\n".join(lines)
    print(text)
    # the least and greatest slew of the templates; at 2.5 ns the input passes 50 % at 2.5 ns and
    # ends at 7.5 ns, 80 % at 1.57 units
    assert 'index_1 ("0.0186, 2.5");' in text
    assert 'index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");' in text
    assert '"0, 0.5, 0.7, 0.975, 1.425, 1.8, 2.15, 2.5, 2.875, 3.35, 3.925, 4.675, 5.3, 6.125, 7.5");' in text
    assert "variable_2 : normalized_voltage;" in text
    ramp_header = liberty.header_text(header, kit.corner("tt"), "formula", templates, shape=RAMP)
    assert "normalized_driver_waveform" not in ramp_header
    with pytest.raises(liberty.LibertyError, match="at least one table template"):
        liberty.driver_waveform_lines(header, DRIVER, {})


def test_driver_waveform_with_unequal_edges_fails():
    from plumbdelay import liberty

    class Uneven(Header):
        def slew_levels(self, edge):
            return (0.2, 0.8) if edge == "rise" else (0.1, 0.9)
    with pytest.raises(liberty.LibertyError, match="other times"):
        liberty.driver_waveform_lines(Uneven(), DRIVER, {"delay_1x1": ((0.1,), (0.01,))})
