import numpy as np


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


def write_dat(path, columns):
    # the layout of ngspice wrdata with wr_singlescale and wr_vecnames
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) + " " for row in data]
    path.write_text("\n".join(lines) + "\n")
