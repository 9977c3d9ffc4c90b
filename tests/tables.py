"""Table files and printed figures for the measure tests."""


def write_table(path, names, columns):
    lines = [" ".join(f"{name:<22}" for name in names)]
    lines += [" ".join(f"{value: .14e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}
