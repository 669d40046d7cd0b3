# xschem symbol and testbench of stim_channel

import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gimstimlib import spice
from gimstimlib.netlists import CHANNEL_PORTS
from gimstimlib.views import testbench
from gimstimlib.views.symbol import SymbolError, read_symbol

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "views" / "stim_channel.sym"
TESTBENCH = ROOT / "views" / "tb_stim_channel.sch"

# Plan, port table: electrodes, reference and supplies on one side, logic inputs on the other
LEFT_SIDE = ("e1", "e2", "iref", "vdd5", "vdd18", "vss")
RIGHT_SIDE = ("code5", "code4", "code3", "code2", "code1", "code0", "top_e1", "top_e2", "bot_e1", "bot_e2")
FORMAT = "@name @pinlist @symname"

# Review finding 22: code 63 reads 111111 either way round and swapped
# electrodes keep the charge's magnitude, so the pairs are caught at codes 1
# and 32 and by the current's sign
SWAPS = [("code0", "code5"), ("e1", "e2")]


def pin_problems(path):
    """What is wrong with a symbol's pins and format; empty when it matches the subcircuit."""
    symbol = read_symbol(path)
    names = [pin.name for pin in symbol.pins]
    problems = []
    if names != CHANNEL_PORTS:
        problems.append(f"pins numbered {names}, ports {CHANNEL_PORTS}")
    if symbol.properties.get("format") != FORMAT:
        problems.append(f"format {symbol.properties.get('format')!r}, not {FORMAT!r}")
    if symbol.properties.get("type") != "subcircuit" or symbol.properties.get("spice_primitive") != "true":
        problems.append("not a subcircuit that xschem leaves to the channel's own netlist")

    # Check each side, top to bottom in port order
    for side, expected in (("left", LEFT_SIDE), ("right", RIGHT_SIDE)):
        placed = sorted((pin for pin in symbol.pins if (pin.x < 0) == (side == "left")), key=lambda pin: pin.y)
        order = [name for name in CHANNEL_PORTS if name in expected]
        if [pin.name for pin in placed] != order:
            problems.append(f"{side} side reads {[pin.name for pin in placed]} top to bottom, not {order}")
    return problems


def line_of(lines, name):
    matches = [index for index, line in enumerate(lines) if line.startswith("B 5 ") and f"{{name={name} " in line]
    assert len(matches) == 1, f"pin {name} found {len(matches)} times"
    return matches[0]


def exchange_numbers(text, first, second):
    """The two pins' boxes exchanged in the file, each keeping its name and place."""
    lines = text.splitlines()
    a, b = line_of(lines, first), line_of(lines, second)
    lines[a], lines[b] = lines[b], lines[a]
    return "\n".join(lines) + "\n"


def exchange_places(text, first, second):
    """The two pins' boxes moved to each other's place, each keeping its name and number."""
    lines = text.splitlines()
    a, b = line_of(lines, first), line_of(lines, second)
    corners = [re.match(r"B 5 (\S+ \S+ \S+ \S+) ", lines[index]).group(1) for index in (a, b)]
    lines[a] = lines[a].replace(corners[0], corners[1], 1)
    lines[b] = lines[b].replace(corners[1], corners[0], 1)
    return "\n".join(lines) + "\n"


def exchange_names(text, first, second):
    """The two pins' names exchanged, each box keeping its number and place."""
    lines = text.splitlines()
    a, b = line_of(lines, first), line_of(lines, second)
    lines[a] = lines[a].replace(f"{{name={first} ", f"{{name={second} ")
    lines[b] = lines[b].replace(f"{{name={second} ", f"{{name={first} ")
    return "\n".join(lines) + "\n"


def simulate(schematic, folder):
    """Netlist a testbench with xschem, run it in ngspice at codes 1 and 32, and return its figures."""
    netlist = testbench.netlist(schematic, folder)
    print(f"netlisted {netlist.name}: xdut {' '.join(testbench.instance_nets(netlist))}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = spice.run(testbench.deck(netlist), folder / "run", name="tb")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = spice.figures(output)
    found["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for code in testbench.CODES:
        charge, current = found.get(f"q_nc_code{code}"), found.get(f"i_ua_code{code}")
        print(f"code {code}: {charge} nC against {testbench.expected_nc(code):g} nC, plateau {current} uA")
    print(f"ngspice cpu {found['cpu_s']:.2f} s")
    return found


def altered(tmp_path, text):
    """A folder holding the committed testbench beside an altered symbol."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copy(TESTBENCH, tmp_path / TESTBENCH.name)
    (tmp_path / SYMBOL.name).write_text(text)
    return tmp_path / TESTBENCH.name


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    print("\nsimulating the committed testbench with the committed symbol")
    return simulate(TESTBENCH, tmp_path_factory.mktemp("committed"))


# Pins

def test_pins_are_the_ports_in_order():
    print(f"pins {[pin.name for pin in read_symbol(SYMBOL).pins]}")
    assert pin_problems(SYMBOL) == []


@pytest.mark.parametrize("exchange", [exchange_numbers, exchange_places, exchange_names])
@pytest.mark.parametrize("pair", SWAPS, ids=lambda pair: "_".join(pair))
def test_exchanged_pins_fail_the_pin_check(tmp_path, exchange, pair):
    path = tmp_path / SYMBOL.name
    path.write_text(exchange(SYMBOL.read_text(), *pair))
    problems = pin_problems(path)
    print(f"{exchange.__name__} {pair}: {problems}")
    assert problems


def test_other_format_fails_the_pin_check(tmp_path):
    path = tmp_path / SYMBOL.name
    path.write_text(SYMBOL.read_text().replace(FORMAT, "@name @@e2 @@e1 @symname"))
    assert pin_problems(path)


def test_sim_pinnumber_renumbers_the_pins(tmp_path):
    # xschem numbers the pins by sim_pinnumber where every pin has one
    text = SYMBOL.read_text()
    for number, name in enumerate(reversed(CHANNEL_PORTS), start=1):
        text = text.replace(f"{{name={name} ", f"{{name={name} sim_pinnumber={number} ")
    path = tmp_path / SYMBOL.name
    path.write_text(text)
    assert [pin.name for pin in read_symbol(path).pins] == list(reversed(CHANNEL_PORTS))


# Generator

def test_generator_reproduces_the_committed_files(tmp_path):
    for module, option, committed_file in (("gimstimlib.views.symbol", "--out", SYMBOL),
                                           ("gimstimlib.views.testbench", "--schematic", TESTBENCH)):
        out = tmp_path / committed_file.name
        subprocess.run([sys.executable, "-m", module, option, str(out)], cwd=ROOT, check=True)
        print(f"{module}: {out.stat().st_size} bytes against {committed_file.stat().st_size}")
        assert out.read_bytes() == committed_file.read_bytes()


def test_files_say_they_are_generated():
    for path, module in ((SYMBOL, "gimstimlib.views.symbol"), (TESTBENCH, "gimstimlib.views.testbench")):
        assert f"* Generated by {module}" in path.read_text().splitlines()[1]


# Reader

def test_missing_symbol_fails(tmp_path):
    with pytest.raises(SymbolError, match="missing"):
        read_symbol(tmp_path / "nothing.sym")


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text[: len(text) // 2],
    lambda text: "\x00\x01" + text,
    lambda text: text.replace("v {xschem version", "v {gschem version"),
    lambda text: text.replace("format=", "formats="),
    lambda text: text.replace('"@name @pinlist', "@name @pinlist"),
    lambda text: re.sub(r"^K \{.*?^\}\n", "", text, flags=re.MULTILINE | re.DOTALL),
    lambda text: text.replace("{name=vss dir=inout}", "{dir=inout}"),
    lambda text: text.replace("{name=vss dir=inout}", "{name=vdd5 dir=inout}"),
    lambda text: text.replace("B 5 -142.5 37.5", "B 5 -142.5 x37.5"),
    lambda text: text.replace("{name=vss dir=inout}", "{name=vss dir=inout sim_pinnumber=1}"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("B 5")) + "\n",
], ids=["empty", "truncated", "binary", "not_xschem", "no_format", "broken_quote", "no_k_block",
        "unnamed_pin", "repeated_pin", "bad_corner", "partial_numbers", "no_pins"])
def test_garbled_symbol_fails(tmp_path, garble):
    text = SYMBOL.read_text()
    garbled = garble(text)
    assert garbled != text
    path = tmp_path / SYMBOL.name
    path.write_text(garbled)
    with pytest.raises(SymbolError) as error:
        read_symbol(path)
    print(f"rejected: {error.value}")


# Charge check on set figures, just inside and just past each limit

def figures(charge_scale=1.0, current_sign=1.0):
    found = {}
    for code in testbench.CODES:
        found[f"q_nc_code{code}"] = charge_scale * testbench.expected_nc(code)
        found[f"i_ua_code{code}"] = current_sign * code * 8.0
    return found


@pytest.mark.parametrize("scale", [0.9901, 1.0099])
def test_charge_check_holds_inside_one_percent(scale):
    assert testbench.charge_problems(figures(scale)) == []


@pytest.mark.parametrize("scale", [0.9899, 1.0101, -1.0])
def test_charge_check_fails_past_one_percent(scale):
    problems = testbench.charge_problems(figures(scale))
    print(problems)
    assert len(problems) == len(testbench.CODES)


def test_charge_check_fails_on_reversed_current():
    assert len(testbench.charge_problems(figures(current_sign=-1.0))) == len(testbench.CODES)


def test_charge_check_fails_on_a_missing_figure():
    found = figures()
    del found["q_nc_code32"]
    assert testbench.charge_problems(found) == ["code 32: the run printed no charge or current"]


# Testbench

def test_netlist_lists_the_ports_in_order(tmp_path):
    netlist = testbench.netlist(TESTBENCH, tmp_path)
    assert testbench.instance_nets(netlist) == CHANNEL_PORTS


def test_cathodic_charge_at_codes_1_and_32(committed):
    assert testbench.charge_problems(committed) == []


def test_cathodic_current_flows_from_e2_into_e1(committed):
    for code in testbench.CODES:
        print(f"code {code}: {committed[f'i_ua_code{code}']:g} uA from e2 through the load into e1")
        assert committed[f"i_ua_code{code}"] > 0


# Exchanging the names alone changes no net, because @pinlist follows the
# pins' numbers and the testbench their places, so only the pin check sees it
@pytest.mark.parametrize("exchange", [exchange_numbers, exchange_places])
@pytest.mark.parametrize("pair", SWAPS, ids=lambda pair: "_".join(pair))
def test_exchanged_pins_fail_the_charge_check(tmp_path, exchange, pair):
    schematic = altered(tmp_path / "views", exchange(SYMBOL.read_text(), *pair))
    found = simulate(schematic, tmp_path / "build")
    problems = testbench.charge_problems(found)
    print(f"{exchange.__name__} {pair}: {problems}")
    assert problems


def test_missing_symbol_fails_the_netlist(tmp_path):
    schematic = altered(tmp_path / "views", "")
    (tmp_path / "views" / SYMBOL.name).unlink()
    with pytest.raises(RuntimeError):
        testbench.netlist(schematic, tmp_path / "build")
