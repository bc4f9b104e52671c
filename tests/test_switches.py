import copy
import math
import re
from pathlib import Path

import pytest
import yaml

from conftest import header, listed_miss, run_command, table_folder
import kit
import switch_study
from namset import mdac as M
from namset import ota as O
from namset.kit import Kit
from namset.schematic import read_sizes
from namset.spec import SWITCHES, Spec, SpecError, Switch
from namset.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "mdac.yaml"
OTA = ROOT / "xschem" / "ota.sch"
STAGE = ROOT / "xschem" / "mdac.sch"
LOCK = ROOT / "signoff" / "mdac.limits.toml"
BOLTZMANN = 1.380649e-23
SS_HOT = dict(process="ss", temperature=85, vdd=3.0, cap="wcs")


def corner(spec, name):
    return next(item for item in spec.corners if item.name == name)


@pytest.fixture(scope="module")
def drawn():
    """Figures of the drawn stage at ss_hot: the OTA of xschem/ota.sch and the 6 um unit of xschem/mdac.sch."""
    spec = Spec.load(SPEC)
    sizes = {name: O.Mos(name, size["w"], size["l"], size["ng"]) for name, size in read_sizes(OTA).items()}
    here = corner(spec, "ss_hot")
    tables = M.corner_tables(Tables(table_folder()), here)
    unit = M.mim_unit(6.0, *Kit().mim[here.cap])
    return spec, tables, M.corner_figures(spec, sizes, tables, here, unit)


# the Spec and the schematic

def test_spec_holds_the_switches_of_the_schematic():
    spec = Spec.load(SPEC)
    schematic = read_sizes(STAGE)
    assert set(spec.switches) == set(SWITCHES) == set(schematic)
    for name, switch in spec.switches.items():
        assert (switch.w, switch.l) == (schematic[name]["w"], schematic[name]["l"]), name
        assert schematic[name]["ng"] == 1
        assert schematic[name]["model"] == (O.PMOS if name == "Minvp" else O.NMOS)


@pytest.fixture
def write(tmp_path):
    def edit(change):
        data = yaml.safe_load(SPEC.read_text())
        data["lock"] = str(LOCK)
        change(data)
        path = tmp_path / "mdac.yaml"
        path.write_text(yaml.safe_dump(copy.deepcopy(data), sort_keys=False))
        return path

    return edit


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("switches"), "switches: missing"),
    (lambda data: data["switches"].pop("Mfb"), "switches.Mfb: missing"),
    (lambda data: data["switches"].update(Mbig={"w": 1.0, "l": 0.45}), "switches.Mbig: unknown field"),
    (lambda data: data["switches"]["Mdac"].pop("l"), "switches.Mdac.l: missing"),
    (lambda data: data["switches"]["Mdac"].update(ng=2), "switches.Mdac.ng: unknown field"),
    (lambda data: data["switches"]["Mfb"].update(w="wide"), "switches.Mfb.w: expected a positive number, got 'wide'"),
    (lambda data: data["switches"]["Mfb"].update(w=0.0), "switches.Mfb.w: expected a positive number, got 0"),
    (lambda data: data["switches"]["Mrst"].update(w=-10.0), "switches.Mrst.w: expected a positive number, got -10"),
    (lambda data: data["switches"]["Msum"].update(l=0), "switches.Msum.l: expected a positive number, got 0"),
    (lambda data: data["switches"].update(Mins=10.0), "switches.Mins: expected a mapping, got 10.0"),
    (lambda data: data.update(switches=[1, 2]), "switches: expected a mapping"),
])
def test_bad_switch_fields_are_refused(write, change, message):
    path = write(change)
    with pytest.raises(SpecError) as caught:
        Spec.load(path)
    assert str(caught.value).startswith(f"{path}: {message}")


def test_replace_checks_the_switches():
    spec = Spec.load(SPEC)
    wider = spec.replace(switches=dict(spec.switches, Mfb=Switch(20.0, 0.45)))
    assert wider.switches["Mfb"] == Switch(20.0, 0.45)
    with pytest.raises(SpecError, match="switches.Mfb.w: expected a positive number, got -1"):
        spec.replace(switches=dict(spec.switches, Mfb=Switch(-1.0, 0.45)))


# on-resistance

def test_feedback_switch_against_the_hand_figure(drawn):
    # the design review of the solver (DR11) puts the feedback switch at ss_hot, passing 1.5 V with 3.0 V
    # on its gate, at about 7.0 kOhm um: 1 / (mu Cox (W/L) (VGS - VT)) with VGS 1.5 V and VT near 0.94 V
    # at a VSB of 1.5 V; 25 % leaves a factor of 2 either way outside
    spec, tables, figures = drawn
    switch = figures.switches["Mfb"]
    assert switch.voltage == pytest.approx(1.5)
    print(f"feedback switch at ss_hot: {switch.resistance:.1f} Ohm, {switch.resistance * switch.w:.0f} Ohm um")
    assert switch.resistance * switch.w == pytest.approx(7.0e3, rel=0.25)
    assert switch.resistance == pytest.approx(M.switch_resistance(tables.of(O.NMOS), "Mfb", Switch(10.0, 0.45),
                                                                  3.0, 1.5))


@pytest.mark.parametrize("name, volts", [("Mfb", 1.5), ("Mdac", 0.8)])
def test_resistance_against_a_simulation_at_the_drawn_width(drawn, tmp_path, name, volts):
    # an operating point of the drawn 10 um switch with 1 mV across it; the table is swept at 10 um fingers
    spec, tables, figures = drawn
    switch = spec.switches[name]
    process_kit = Kit()
    deck = switch_study.RESISTANCE.format(
        header=switch_study.corner_header("ss_hot", process_kit),
        sources=f"vs s 0 {volts}\nvd d s 1m\nx d g s 0 sg13_hv_nmos w={switch.w:g}u l={switch.l:g}u ng=1 m=1",
        prints="let ron = 1m / abs(i(vd))\nprint ron")
    (tmp_path / "ron.sp").write_text(deck)
    simulated = kit.printed(kit.run(tmp_path / "ron.sp", tmp_path))["ron"]
    found = M.switch_resistance(tables.of(O.NMOS), name, switch, 3.0, volts)
    print(f"{name} at ss_hot passing {volts} V: {simulated:.1f} Ohm simulated, {found:.1f} Ohm from the table")
    assert found == pytest.approx(simulated, rel=0.05)


@pytest.mark.parametrize("voltages", [(0.3, 1.5), (1.5, 0.3)])
def test_the_largest_resistance_is_taken_in_both_orders(drawn, voltages):
    spec, tables, _ = drawn
    resistance, voltage = M.largest_resistance(tables.of(O.NMOS), "Mfb", Switch(10.0, 0.45), 3.0, voltages)
    assert voltage == 1.5
    assert resistance > M.switch_resistance(tables.of(O.NMOS), "Mfb", Switch(10.0, 0.45), 3.0, 0.3)


def test_a_switch_outside_the_tables_is_named(drawn):
    _, tables, _ = drawn
    with pytest.raises(O.SizingError, match=r"switch Mfb \(10/0.3 um\) passing 1.5 V with 3 V on its gate: .* l = 0.3"):
        M.switch_resistance(tables.of(O.NMOS), "Mfb", Switch(10.0, 0.3), 3.0, 1.5)


def test_every_switch_passes_its_highest_level(drawn):
    spec, _, figures = drawn
    expected = {"Msum": 0.9, "Mins": 0.975, "Minf": 0.975, "Mdac": 0.8, "Mfb": 1.5, "Mrst": 0.9}
    assert {name: round(switch.voltage, 6) for name, switch in figures.switches.items()} == expected


# the loop of the amplification phase, on round numbers

BASE = dict(gm=1e-3, c_load=600e-15, cs=900e-15, cf=300e-15, c_rest=300e-15, coupling=0.0)


def test_ideal_switches_leave_the_single_pole_loop():
    # beta 300 / 1500 = 0.2, load 600 fF + 300 fF (1 - 0.2) = 840 fF, tau 840 fF / (0.2 * 1 mS) = 4.2 ns
    assert M.AmplificationLoop(**BASE).tau() == pytest.approx(4.2e-9, rel=1e-9)
    assert M.AmplificationLoop(**BASE).lag(40e6) == pytest.approx(0.0, abs=1e-12)
    assert M.AmplificationLoop(**BASE).tau() == pytest.approx(M.time_constant(
        M.effective_load(600e-15, 0.0, 300e-15, 0.2), 0.2, 1e-3), rel=1e-9)


def test_feedback_switch_pole_lag_and_tau():
    # 2 kOhm charges 600 fF, 300 fF and 1200 fF in series, 171.43 fF: 0.3429 ns, 464.2 MHz. At the crossover
    # 1 / (2 pi 4.2 ns) = 37.89 MHz the lag is atan(37.89 / 464.2) = 4.667 deg. The loop is 1 / (s tau (1 + s tf)),
    # whose slow closed-loop pole is 2 tf / (1 - sqrt(1 - 4 tf / tau)) = 3.823 ns, faster than 4.2 ns
    loop = M.AmplificationLoop(**BASE, r_feedback=2e3)
    assert loop.pole() == pytest.approx(464.2e6, rel=1e-3)
    assert loop.lag(1 / (2 * math.pi * 4.2e-9)) == pytest.approx(4.667, abs=0.005)
    assert loop.tau() == pytest.approx(3.823e-9, rel=1e-3)


def test_dac_switch_zero_pole_lead_and_tau():
    # 1 kOhm with Cs gives a zero at 1 / (2 pi 0.9 ns) = 176.8 MHz, and it charges Cs in series with
    # 300 fF + (300 fF in series with 600 fF), 321.43 fF: a pole at 495.1 MHz. At 37.89 MHz that is a lead
    # of atan(37.89 / 176.8) - atan(37.89 / 495.1) = 7.719 deg. The loop (1 + s tz) / (s tau (1 + s tp)) closes
    # with its slow pole at 2 tau tp / (tau + tz - sqrt((tau + tz)^2 - 4 tau tp)) = 4.820 ns, slower than 4.2 ns
    loop = M.AmplificationLoop(**BASE, r_dac=1e3)
    assert loop.pole() == pytest.approx(495.1e6, rel=1e-3)
    assert loop.lag(1 / (2 * math.pi * 4.2e-9)) == pytest.approx(-7.719, abs=0.005)
    assert loop.tau() == pytest.approx(4.820e-9, rel=1e-3)


def test_an_ota_pole_closes_the_loop_as_a_switch_pole_does():
    # the fold pole alone at 464.2 MHz (0.3429 ns), the others far away, gives the loop of the feedback switch
    # test above and the same slow pole of 3.823 ns; the mirror's zero at twice its pole leaves no trace there
    far = 1e15
    ota = M.ota_response({"fold": 1 / (2 * math.pi * 0.342857e-9), "cascode_p": far, "mirror": far})
    assert M.AmplificationLoop(**BASE, ota=ota).tau() == pytest.approx(3.823e-9, rel=1e-3)
    assert M.AmplificationLoop(**BASE, ota=ota).lag(40e6) == pytest.approx(0.0, abs=1e-12)
    numerator, denominator = M.ota_response({"fold": 1e9, "cascode_p": 2e9, "mirror": 1e8})
    omega = 2 * math.pi
    assert numerator == pytest.approx([1, 1 / (omega * 2e8)])
    assert denominator == pytest.approx([1, 1 / (omega * 1e9) + 1 / (omega * 2e9) + 1 / (omega * 1e8),
                                         1 / (omega ** 2 * 2e18) + 1 / (omega ** 2 * 1e17) + 1 / (omega ** 2 * 2e17),
                                         1 / (omega ** 3 * 2e26)])


def test_pole_is_given_for_one_switch_only():
    with pytest.raises(ValueError):
        M.AmplificationLoop(**BASE, r_feedback=1e3, r_dac=1e3).pole()


def test_switch_noise_without_the_ota_is_kt_over_c():
    # with gm = 0 the feedback switch sits in a loop of 600 fF and 240 fF (Cf in series with the rest of sum),
    # so vout holds kT 240 / (600 * 840) fF, kT / 2100 fF: 44.41 uV at 300 K. The DAC switch sits in a loop of
    # Cs and 500 fF, so sum holds kT 900 / (500 * 1400) fF, a third of which reaches vout: kT / 7000 fF, 24.32 uV
    kelvin = 300 - 273.15
    alone = M.AmplificationLoop(**dict(BASE, gm=0.0), r_feedback=2e3).noise(kelvin, (1.0, 1e13))
    assert math.sqrt(alone["Mfb"]) == pytest.approx(math.sqrt(BOLTZMANN * 300 / 2100e-15), rel=2e-3)
    assert alone["Mdac"] == 0
    alone = M.AmplificationLoop(**dict(BASE, gm=0.0), r_dac=1e3).noise(kelvin, (1.0, 1e13))
    assert math.sqrt(alone["Mdac"]) == pytest.approx(math.sqrt(BOLTZMANN * 300 / 7000e-15), rel=2e-3)
    assert math.sqrt(alone["Mdac"]) == pytest.approx(24.32e-6, rel=2e-3)


def test_switch_noise_against_the_noise_bench(drawn, mdac_netlist, tmp_path):
    # the bench holds vdac at 0.5 V and vout at each level; its switches group is every MOS of the stage
    # outside the OTA, of which the feedback and DAC switches conduct in p2
    spec, tables, figures = drawn
    run, printed = run_command(ROOT / "benches" / "noise.py", mdac_netlist, tmp_path / "bench", header(**SS_HOT))
    assert run.returncode == 0, run.stderr
    nmos = tables.of(O.NMOS)
    for name, level in (("low", 0.3), ("mid", 0.9), ("high", 1.5)):
        loop = M.AmplificationLoop(figures.gm, spec.load + figures.c_out, figures.cs, figures.cf,
                                   figures.cgg + spec.sum_parasitic, spec.coupling,
                                   M.switch_resistance(nmos, "Mfb", spec.switches["Mfb"], 3.0, level),
                                   M.switch_resistance(nmos, "Mdac", spec.switches["Mdac"], 3.0, 0.5),
                                   M.ota_response(O.poles(figures.points[0.9])))
        namset = math.sqrt(sum(loop.noise(85, spec.noise_band).values())) / spec.gain
        bench = printed[f"switches_{name}_uv"][0] * 1e-6
        print(f"switch noise at ss_hot, vout {level} V: Namset {namset * 1e6:.2f} uV, bench {bench * 1e6:.2f} uV")
        assert namset == pytest.approx(bench, rel=0.15)


# the stage's figures

def test_margin_and_tau_carry_the_switches(drawn):
    spec, _, figures = drawn
    assert figures.phase_margin == pytest.approx(figures.ota_margin - figures.switch_lag, abs=1e-12)
    assert figures.tau == max(step["tau"] for step in figures.steps)
    assert figures.noise == pytest.approx(math.sqrt(figures.sampled_noise ** 2 + figures.ota_noise ** 2
                                                    + figures.switch_noise ** 2), rel=1e-9)
    # the up step ends at 1.5 V with vdac at 0.3 V, the down step at 0.3 V with vdac at 0.8 V
    up = next(step for step in figures.steps if step["direction"] == "up" and abs(step["vdac"] - 0.3) < 1e-9)
    down = next(step for step in figures.steps if step["direction"] == "down" and abs(step["vdac"] - 0.8) < 1e-9)
    assert down["tau"] > up["tau"]


def with_switch(drawn, name, width):
    spec, tables, figures = drawn
    sizes = {key: O.Mos(key, size["w"], size["l"], size["ng"]) for key, size in read_sizes(OTA).items()}
    switches = dict(spec.switches, **{name: Switch(width, 0.45)})
    return M.corner_figures(spec, sizes, tables, corner(spec, "ss_hot"), figures.cf / spec.cf_units, switches)


def test_a_narrow_feedback_switch_costs_margin(drawn):
    # 2 um pass 1.5 V with 3.25 kOhm into about 197 fF, a pole near 250 MHz and 7 deg at 31 MHz
    _, _, figures = drawn
    narrow = with_switch(drawn, "Mfb", 2.0)
    assert narrow.switches["Mfb"].lag == pytest.approx(7.0, abs=1.0)
    assert narrow.phase_margin == pytest.approx(narrow.ota_margin - narrow.switch_lag)
    assert narrow.crossover < figures.crossover
    assert narrow.phase_margin < figures.phase_margin - 5


def step_taus(mdac_netlist, folder, widths):
    """tau_up_ns and tau_down_ns of the step bench at ss_hot with the given switch widths (um)."""
    netlist = mdac_netlist.read_text()
    for name, width in widths.items():
        netlist, count = re.subn(rf"^(x{name.lower()} .*\bw=)\S+", rf"\g<1>{width:g}u", netlist, flags=re.I | re.M)
        assert count == 1
    title, body = (ROOT / "benches" / "step.sp").read_text().split("\n", 1)
    folder.mkdir()
    deck = folder / "step.sp"
    deck.write_text(f"{title}\n{switch_study.corner_header('ss_hot', Kit())}{netlist}\n{body}")
    found = kit.printed(kit.run(deck, folder))
    return found["tau_up_ns"] * 1e-9, found["tau_down_ns"] * 1e-9


@pytest.fixture(scope="module")
def dac_steps(mdac_netlist, tmp_path_factory):
    # the drawn 10 um DAC switch against 2 um at ss_hot, the rest as drawn; the step bench's tau is taken
    # between the last crossings of 1 % and 0.1 %
    folder = tmp_path_factory.mktemp("dac_steps")
    return step_taus(mdac_netlist, folder / "base", {}), step_taus(mdac_netlist, folder / "narrow", {"Mdac": 2.0})


STEPS = (("up", 0.3, 1.5, 0), ("down", 0.8, 0.3, 1))


def test_dac_switch_tau_with_the_ota_poles_against_the_step_bench(drawn, dac_steps):
    # the change of the slowest closed-loop pole with the OTA's own poles in the loop, as the noise takes it
    spec, tables, figures = drawn
    nmos = tables.of(O.NMOS)
    ota = M.ota_response(O.poles(figures.points[0.9]))

    def tau(width, vdac, vout):
        return M.AmplificationLoop(figures.gm, spec.load + figures.c_out, figures.cs, figures.cf,
                                   figures.cgg + spec.sum_parasitic, spec.coupling,
                                   M.switch_resistance(nmos, "Mfb", spec.switches["Mfb"], 3.0, vout),
                                   M.switch_resistance(nmos, "Mdac", Switch(width, 0.45), 3.0, vdac), ota).tau()

    base, narrow = dac_steps
    for direction, vdac, vout, index in STEPS:
        namset = tau(2.0, vdac, vout) - tau(10.0, vdac, vout)
        simulated = narrow[index] - base[index]
        print(f"{direction} step at ss_hot, DAC switch 10 to 2 um: tau {base[index] * 1e9:.3f} to "
              f"{narrow[index] * 1e9:.3f} ns simulated, {simulated * 1e9:+.3f} ns; with the OTA's poles "
              f"{tau(10.0, vdac, vout) * 1e9:.3f} to {tau(2.0, vdac, vout) * 1e9:.3f} ns, {namset * 1e9:+.3f} ns")
        assert namset == pytest.approx(simulated, rel=0.3)


def test_dac_switch_tau_of_the_sizing_against_the_step_bench(drawn, dac_steps):
    _, _, figures = drawn
    narrow = with_switch(drawn, "Mdac", 2.0)
    base, slow = dac_steps
    for direction, vdac, _, index in STEPS:
        step = lambda found: next(item for item in found.steps
                                  if item["direction"] == direction and abs(item["vdac"] - vdac) < 1e-9)
        namset = step(narrow)["tau"] - step(figures)["tau"]
        print(f"{direction} step: the sizing's tau {namset * 1e9:+.3f} ns, simulated "
              f"{(slow[index] - base[index]) * 1e9:+.3f} ns")
        assert namset == pytest.approx(slow[index] - base[index], rel=0.3)


def test_feedback_switch_tau_of_the_sizing_against_the_step_bench(drawn, dac_steps, mdac_netlist, tmp_path):
    _, _, figures = drawn
    narrow = with_switch(drawn, "Mfb", 2.0)
    base, _ = dac_steps
    slow = step_taus(mdac_netlist, tmp_path / "narrow", {"Mfb": 2.0})
    parts, missed = [], False
    for direction, vdac, _, index in STEPS:
        step = lambda found: next(item for item in found.steps
                                  if item["direction"] == direction and abs(item["vdac"] - vdac) < 1e-9)
        namset = step(narrow)["tau"] - step(figures)["tau"]
        simulated = slow[index] - base[index]
        parts.append(f"{direction} {namset * 1e9:+.2f} ns against {simulated * 1e9:+.2f} ns")
        missed = missed or abs(namset / simulated - 1) > 0.3
    figure = "feedback switch 10 to 2 um at ss_hot: " + ", ".join(parts)
    print(f"the sizing's tau against the step bench, {figure}")
    if missed:
        listed_miss("namset:predict:switch_tau", figure)


@pytest.mark.parametrize("first, second, expected", [(600.0, 650.0, "ss_hot"), (650.0, 600.0, "tt")])
def test_switch_block_corner_in_both_orders(first, second, expected):
    class Figures:
        def __init__(self, resistance):
            self.switches = {"Mfb": M.SwitchFigures("Mfb", "p2", 10.0, 0.45, 1.5, resistance)}

    assert M.switch_corner({"tt": Figures(first), "ss_hot": Figures(second)}) == expected
