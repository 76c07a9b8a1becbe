"""benches/loop.sp repeats the top level and the TIA to open the loop; keep it in step."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# bench fixtures and the Tian probe, which are not part of the channel
FIXTURES = {"vdd", "rdd", "vref", "rref", "rss", "iph", "cpd", "cload", "vamp", "vinj", "iinj"}


def cards(text):
    """Element and subcircuit lines, continuation lines joined, comments and control dropped."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if line.startswith(".control"):
            in_control = True
        if in_control:
            in_control = not line.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(path, name):
    """Ports and element lines of one subcircuit."""
    with open(path) as text:
        lines = cards(text.read())
    for start, line in enumerate(lines):
        words = line.split()
        if words[0] == ".subckt" and words[1] == name:
            body = []
            for inner in lines[start + 1 :]:
                if inner.startswith(".ends"):
                    return words[2:], body
                body.append(inner)
    raise AssertionError(f"no subcircuit {name} in {path}")


def elements(lines):
    table = {}
    for line in lines:
        words = line.split()
        if words[0].startswith("."):
            continue
        assert words[0] not in table, f"element {words[0]} twice"
        table[words[0]] = words[1:]
    return table


def renamed(words, nets):
    return [nets.get(word, word) for word in words]


def expected_loop():
    """The top level with the TIA flattened into it, the OTA output on net amp."""
    top_ports, top_lines = subckt(os.path.join(ROOT, "circuits", "faiwick.sp"), "faiwick")
    tia_ports, tia_lines = subckt(os.path.join(ROOT, "circuits", "tia.sp"), "tia")
    top = elements(top_lines)

    tia_call = top.pop("xtia")
    assert tia_call[-1] == "tia"
    tia_nets = dict(zip(tia_ports, tia_call[:-1]))

    flat = dict(top)
    for name, words in elements(tia_lines).items():
        words = renamed(words, tia_nets)
        if name == "xota":
            # probe split: the OTA drives amp, RF, CF and the load hang on out
            words = ["amp" if index == 2 else word for index, word in enumerate(words)]
        assert name not in flat, f"{name} in both the top level and the TIA"
        flat[name] = words
    return top_ports, flat


def loop_bench():
    with open(os.path.join(ROOT, "benches", "loop.sp")) as text:
        lines = cards(text.read())
    # first line is the deck's title
    table = elements(lines[1:])
    return {name: words for name, words in table.items() if name not in FIXTURES}


def test_loop_bench_repeats_the_channel():
    top_ports, expected = expected_loop()
    # the bench's nets are the top level's ports, in lower case
    assert top_ports == ["pad", "out", "vref", "vdd", "vss"]
    actual = loop_bench()
    assert sorted(actual) == sorted(expected), "elements differ"
    for name, words in expected.items():
        assert actual[name] == words, f"{name}: bench {actual[name]} against {words}"


def test_pad_network_ports_match_the_instance():
    ports, _ = subckt(os.path.join(ROOT, "circuits", "pad_network.sp"), "pad_network")
    assert ports == ["pad", "sum", "gate", "vdd_p", "vss_p", "vdd_t", "vss_t"]
    bench = loop_bench()
    top = elements(subckt(os.path.join(ROOT, "circuits", "faiwick.sp"), "faiwick")[1])
    assert bench["xpad"] == top["xpad"]
    assert len(bench["xpad"]) == len(ports) + 1


def test_a_drift_is_found(tmp_path, monkeypatch):
    with open(os.path.join(ROOT, "benches", "loop.sp")) as text:
        deck = text.read()
    drifted = deck.replace("XRF out sum vss_t rppd w=1u l=77.2u", "XRF out sum vss_t rppd w=1u l=80u")
    assert drifted != deck
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "loop.sp").write_text(drifted)
    (tmp_path / "circuits").symlink_to(os.path.join(ROOT, "circuits"))
    monkeypatch.setattr(sys.modules[__name__], "ROOT", str(tmp_path))
    top_ports, expected = expected_loop()
    assert loop_bench()["xrf"] != expected["xrf"]
