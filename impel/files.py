import json
import os
from pathlib import Path


def write_atomic(path, text):
    """Write through a temporary name, so that an interrupted run leaves nothing half-written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise


def write_json(path, data):
    write_atomic(path, json.dumps(data, indent=1) + "\n")
