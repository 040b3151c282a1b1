# ==============================================================================
# wrdata.py  ngspice records and printed figures for the tests
# ==============================================================================

from pathlib import Path

import numpy as np


def write_wrdata(path, columns, digits=9):
    """Write columns {name: values} as ngspice wrdata does, complex ones as two columns."""
    names, table = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.array(table).T:
        lines.append(" " + "".join(f"{value: .{digits}e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_main(main, argv, capsys):
    """Exit code, printed 'name = number' figures and standard error of a command's main."""
    code = main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err
