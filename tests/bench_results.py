def figures(result):
    assert result.returncode == 0, result.stderr
    parsed = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        parsed[name] = float(value)
    return parsed


def assert_fails(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()
