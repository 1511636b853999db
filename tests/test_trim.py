import trim


def outputs(search3, search4):
    """Figures as the count deck prints them, from codes written msb first."""
    figures = {}
    for array, code in ((3, search3), (4, search4)):
        for bit in range(4):
            figures[f"search{array}_{bit}"] = float(code[3 - bit])
    return figures


def test_nominal_code():
    assert trim.searched_code(outputs("0011", "0011")) == ((6, 6), True)


def test_both_ends():
    assert trim.searched_code(outputs("0000", "1111")) == ((4, 8), True)


def test_pattern_that_is_not_a_thermometer_code():
    code, thermometer = trim.searched_code(outputs("0101", "0011"))
    assert code == (6, 6)
    assert not thermometer
