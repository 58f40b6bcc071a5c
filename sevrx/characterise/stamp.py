"""Copy a characterisation with the run that made it at its head: python3 -m sevrx.characterise.stamp SOURCE TARGET RUN."""

import json
import sys
from pathlib import Path


class StampError(ValueError):
    pass


def stamped(text, run):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise StampError(f"not JSON: {error}") from None
    if not isinstance(data, dict) or "generator" not in data or "corner" not in data:
        raise StampError("not a characterisation: no generator or corner")
    if not run.strip():
        raise StampError("the run is not named")
    data.pop("run", None)
    return json.dumps({"run": run, **data})


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m sevrx.characterise.stamp SOURCE TARGET RUN", file=sys.stderr)
        return 2
    source, target, run = argv
    try:
        text = stamped(Path(source).read_text(), run)
    except (OSError, StampError) as error:
        print(f"stamp: {source}: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
