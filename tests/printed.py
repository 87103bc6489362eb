# ==============================================================================
# printed.py    reader of name = value lines for the tests
# ==============================================================================


def figures(result):
    """The figures a command printed, after checking that it succeeded."""
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values
