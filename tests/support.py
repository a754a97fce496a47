import re

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def write(path, columns):
    """Write (name, values) pairs as wrdata does, a complex vector in two columns."""
    names = []
    data = []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + "".join(f"{name:<15s} " for name in names)]
    for row in np.column_stack(data):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(module, argv, capsys):
    try:
        code = module.main([str(item) for item in argv])
    except SystemExit as exit:
        code = exit.code
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in FIGURE.findall(out)}
