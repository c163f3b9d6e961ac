"""Reading the logs of the review decks."""

import pathlib

output = pathlib.Path(__file__).resolve().parent.parent.parent / "build" / "review"


def read_log(name):
    log_path = output / f"{name}.log"
    if not log_path.exists():
        raise SystemExit(f"{log_path} is missing: run make study-review first")
    print(f"reading {log_path}", flush=True)
    return log_path.read_text()
