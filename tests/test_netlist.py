import pytest

import spice
from motlay import kit as kits
from motlay.cli import main
from motlay.netlist import NetlistError, merge, number

FINGERS = (spice.CASES / "extracted_fingers.spice").read_text()


def lines(text):
    return [line.split() for line in text.splitlines() if line and line[0] in "XC"]


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_number_reads_suffixes():
    assert number("1.15772k") == pytest.approx(1157.72)
    assert number("2.5e-15") == 2.5e-15
    assert number("3f") == pytest.approx(3e-15)
    assert number("1meg") == 1e6
    with pytest.raises(NetlistError):
        number("one")


def test_fingers_of_one_device_become_one_line(sky130):
    merged = merge(sky130, FINGERS)
    assert (merged.devices_in, merged.devices_out) == (12, 8)
    pair = [words for words in lines(merged.text) if words[1:5] == ["out", "inp", "tail", "vss"]]
    assert len(pair) == 2
    four = params(next(words for words in pair if params(words)["l"] == "1"))
    assert four["m"] == "4" and four["mult"] == "4"

    # X1 is written with drain and source swapped, so its source values count on the drain side.
    assert float(four["ad"]) == pytest.approx((0.58 + 0.29 + 1.16 + 0.29) / 4)
    assert float(four["as"]) == pytest.approx((1.16 + 0.58 + 0.58 + 0.58) / 4)
    assert float(four["pd"]) == pytest.approx((4.58 + 2.58 + 9.16 + 2.58) / 4)
    assert float(four["ps"]) == pytest.approx((9.16 + 4.58 + 4.58 + 4.58) / 4)
    single = params(next(words for words in pair if params(words)["l"] == "2"))
    assert "m" not in single and "mult" not in single


def test_dummy_series_and_parallel_units(sky130):
    merged = lines(merge(sky130, FINGERS).text)
    dummy = [words for words in merged if words[1:5] == ["out", "vss", "out", "vss"]]
    assert len(dummy) == 1 and "m" not in params(dummy[0])
    series = [words for words in merged if words[1:3] in (["vdd", "mid"], ["mid", "out"])]
    assert len(series) == 2
    # ngspice drops m through the sized resistor's inner subcircuit, so units stay apart.
    parallel = [words for words in merged if words[1:3] == ["tail", "vss"] and words[0][0] == "X"]
    assert len(parallel) == 2 and "m" not in params(parallel[0])
    mim = [words for words in merged if words[-1].startswith("m=") and "cap_mim" in words[3]]
    assert len(mim) == 1 and params(mim[0])["m"] == "2"


def test_capacitors_add_in_either_order(sky130):
    merged = merge(sky130, FINGERS)
    assert (merged.capacitors_in, merged.capacitors_out) == (3, 2)
    values = {tuple(sorted(words[1:3])): float(words[3]) for words in lines(merged.text) if words[0][0] == "C"}
    assert values[("inp", "out")] == pytest.approx(4e-15)
    assert values[("tail", "vss")] == pytest.approx(0.3e-15)
    assert merged.text.startswith("* extracted_fingers")
    assert "merged by motlay.netlist" in merged.text


@pytest.mark.parametrize("damage, says", [
    (lambda text: "+ w=2\n" + text, "continuation"),
    (lambda text: text.replace(".ends", ""), "no complete subcircuit"),
    (lambda text: text + "X12 out vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n", "outside the subcircuit"),
    (lambda text: text.replace(" l=4 w=4\nX11", " l=4 w=4\n.subckt inner a\nX11"), "more than one"),
    (lambda text: text.replace("Cw2 tail vss 0.3f", "Lw2 tail vss 1n"), "cannot be merged"),
    (lambda text: text.replace("Cw2 tail vss 0.3f", "Cw2 tail vss"), "two nets and a value"),
    (lambda text: text.replace("Cw2 tail vss 0.3f", "Cw2 tail vss lots"), "not a number"),
    (lambda text: text.replace("X4 out vss out vss", "X4 out vss out"), "four nets"),
    (lambda text: text.replace("ad=0.58 pd=4.58 as=0.29", "pd=4.58 as=0.29"), "without ad"),
    (lambda text: text.replace("l=24.85\nX7", "l=24.85 m=2\nX7"), "multiplied already"),
    (lambda text: text.replace("w=2 l=2", "w=2 l="), "without a value"),
    (lambda text: text.replace("X10 out vss sky130", "X10 out vss w=1 sky130"), "after the parameters"),
    (lambda text: "\n".join(line for line in text.splitlines() if line[:1] not in "XC"), "no device"),
])
def test_garbled_netlist_fails(sky130, damage, says):
    with pytest.raises(NetlistError, match=says):
        merge(sky130, damage(FINGERS))


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    source = tmp_path / "in.spice"
    source.write_text(FINGERS)
    assert main(["merge", "--kit", "sky130", str(source), str(tmp_path / "out" / "merged.spice")]) == 0
    assert "12 devices in 8 lines" in capsys.readouterr().out
    assert (tmp_path / "out" / "merged.spice").read_text() == merge(kits.load("sky130"), FINGERS).text


@pytest.mark.parametrize("argv", [
    ["merge", "--kit", "sky130", "missing.spice", "out.spice"],
    ["merge", "--kit", "nokit", "in.spice", "out.spice"],
])
def test_command_fails_on_missing_input(tmp_path, monkeypatch, argv):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "in.spice").write_text(FINGERS)
    assert main(argv) == 1
    assert not (tmp_path / "out.spice").exists()


# SAME CIRCUIT

BENCH = """
Vdd vdd 0 1.8
Vin inp 0 0.9 ac 1
Itail tail 0 40u
Xdut vdd 0 inp out tail extracted_fingers
.control
op
let vout = v(out)
let vtail = v(tail)
let idd = -i(vdd)
print vout vtail idd
ac lin 1 100meg 100meg
let gain = mag(v(out))
print gain
.endc
.end
"""


@pytest.mark.sim
def test_merged_netlist_simulates_as_extracted(sky130, tmp_path):
    found = {}
    for name, text in [("extracted", FINGERS), ("merged", merge(sky130, FINGERS).text)]:
        deck = "\n".join(spice.header() + [text]) + BENCH
        code, log = spice.run(tmp_path / name, deck)
        assert spice.clean(code, log), log[-2000:]
        found[name] = spice.figures(log)
    for figure in ["vout", "vtail", "idd", "gain"]:
        assert found["merged"][figure] == pytest.approx(found["extracted"][figure], rel=1e-6)
    # The pair conducts the tail current and what the tail resistors draw.
    assert found["merged"]["idd"] > 40e-6
