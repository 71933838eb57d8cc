from tools.symbol import SUBCIRCUIT, SYMBOL, pins, ports, symbol


def test_symbol_pins_follow_the_subcircuit():
    assert pins(SYMBOL.read_text()) == ports(SUBCIRCUIT.read_text())


def test_committed_symbol_is_current():
    assert SYMBOL.read_text() == symbol(ports(SUBCIRCUIT.read_text())), "run python3 tools/symbol.py"


def test_swapped_pins_are_seen():
    names = ports(SUBCIRCUIT.read_text())
    swapped = names[:]
    swapped[2], swapped[3] = swapped[3], swapped[2]
    assert pins(symbol(swapped)) != names


def test_every_port_has_one_pin_with_a_direction():
    text = SYMBOL.read_text()
    names = ports(SUBCIRCUIT.read_text())
    for name in names:
        assert text.count(f"{{name={name} dir=") == 1
    assert "dir=out}" in text and "dir=in}" in text and "dir=inout}" in text
