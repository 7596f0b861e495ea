"""Shared parts of the record generators."""

import subprocess


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def git(*words):
    return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.strip()


def stamp(file, sources, what):
    """Note the commit that a make target's runs start from, before they start."""
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", *sources):
        commit += " with uncommitted changes"
    file.parent.mkdir(parents=True, exist_ok=True)
    file.write_text(commit + "\n")
    print(f"{what}: runs start from commit {commit}")
    return 0


def netlists(path):
    """Each cell of a run, and whether signoff took it from an extraction or from its schematic."""
    lines = path.read_text().splitlines()
    found = {}
    for heading, line in zip(lines, lines[1:]):
        if line.lower().startswith(".subckt") and heading.startswith("* "):
            name, _, source = heading[2:].partition(", ")
            found[name] = source or "schematic"
    return found
