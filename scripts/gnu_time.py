import pathlib


# GNU time puts "Command exited with non-zero status N" above its own line.
def cpu_seconds(path):
    path = pathlib.Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    fields = lines[-1].split() if lines else []
    if len(fields) != 2:
        return None
    try:
        return float(fields[0]) + float(fields[1])
    except ValueError:
        return None
