import sys
import tomllib

WIDTH = 120


def rows_by_about(config):
    """Row names keyed by their about text, through the configuration's includes."""
    with open(config, "rb") as fh:
        data = tomllib.load(fh)
    names = {}
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        names.update(rows_by_about(path))
    for spec in data.get("spec", []):
        names[spec.get("about", "")] = spec["name"]
    return names


def cells(line):
    return [c.strip() for c in line.strip().strip("|").replace("\\|", "\x00").split("|")]


def main(argv):
    config, tables = argv[0], argv[1:]
    names = rows_by_about(config)
    out = [f"{'row':<22} {'limit':<14} {'worst':>10} {'unit':<5} {'corner':<8} status"]
    for path in tables:
        with open(path) as fh:
            lines = fh.read().splitlines()[2:]
        for line in lines:
            row, limit, worst, unit, where = cells(line)[:5]
            status = cells(line)[-1]
            name = names.get(row.replace("\x00", "|"))
            if name is None:
                print(f"typical_table: no row of {config} has the text {row[:60]!r}", file=sys.stderr)
                return 1
            text = f"{name:<22} {limit:<14} {worst:>10} {unit:<5} {where:<8} {status}"
            out.append(text[:WIDTH])
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
