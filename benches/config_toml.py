#!/usr/bin/env python3
"""TOML text for the signoff configurations that the make targets write under build/."""

import json
import tomllib
import re

BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


def toml_key(key):
    return key if BARE_KEY.match(key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(k)} = {toml_value(v)}" for k, v in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def is_table_array(value):
    return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)


def toml_text(document):
    scalars, tables, arrays = [], [], []
    for key, value in document.items():
        if isinstance(value, dict):
            tables.append((key, value))
        elif is_table_array(value):
            arrays.append((key, value))
        else:
            scalars.append(f"{toml_key(key)} = {toml_value(value)}")
    lines = scalars
    for key, value in tables:
        lines += ["", f"[{toml_key(key)}]"]
        lines += [f"{toml_key(k)} = {toml_value(v)}" for k, v in value.items()]
    for key, entries in arrays:
        for entry in entries:
            lines += ["", f"[[{toml_key(key)}]]"]
            lines += [f"{toml_key(k)} = {toml_value(v)}" for k, v in entry.items()]
    return "\n".join(lines) + "\n"


def project_and_lock(root, project, limits, skipped):
    """The lock's keys and the project's in one document, less the skipped keys; a key in both fails."""
    project_document = tomllib.loads((root / project).read_text())
    limits_document = tomllib.loads((root / limits).read_text())
    document = {key: value for key, value in limits_document.items() if key not in skipped}
    for key, value in project_document.items():
        if key in skipped:
            continue
        if key in document:
            raise ValueError(f"{project} and {limits} both set {key}")
        document[key] = value
    return document


def write_generated(path, document, script, sources):
    """Write document as TOML under a header that names the script and its sources."""
    header = f"# Written by {script} from {' and '.join(sources)}; do not edit or commit.\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + toml_text(document))
