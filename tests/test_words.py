"""Words the project does not write, in every file git tracks (``git ls-files`` from the repository
root; files holding a NUL byte are not text and are left out, the rest are decoded with
errors="replace"):

* a reference document cited by its file name: a path through ``references/`` to a file, a name
  of the form ``NNN_<16 hex digits>.txt``, or the name of one of the reference files (a document
  is cited by its title and section);
* a person said to have done what the project did: "hand" joined to "written" (hyphenated,
  spaced or in one word), "by" before "hand", and "hand" before "edit" (say "a written
  schematic", "a damaged copy");
* a limit said to be a brief's: "the" followed by "brief" (a limit is the specification's:
  targets.toml, a lab's handout).

Every hit fails its check, named by file and line. The forbidden words are spelled in pieces
here, so this file is scanned like every other and finds nothing in itself; the last test shows
that each check finds every form it is meant to find in a planted text and passes clean wording.
"""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The reference files' names (their stems; the ".txt" is added in the pattern), spelled in pieces.
REFERENCE_STEMS = ("clocking-and-latches-" "oklobdzija",
                   "sdet-tspc-dual-edge-flip-flop-" "bonetti-teman-burg",
                   "sequential-logic-lecture-" "amirtharajah",
                   "tspc-vs-master-slave-dff-" "comparison")
TXT = r"\.t" r"xt\b"

# check -> form -> pattern; a check fails on any of its forms.
FORMS = {
    "reference cited by file name": {
        "a path through references/ to a file": r"\breferences/(?:[\w.-]+/)*[\w-][\w.-]*\.\w+",
        "NNN_<16 hex>.txt": r"\b\d{3}_[0-9a-f]{16}" + TXT,
        "a reference file's name": r"\b(?:" + "|".join(re.escape(s) for s in REFERENCE_STEMS) + r")" + TXT,
        "a name of their shape (four words or more, hyphenated, .txt)": r"\b[a-z0-9]+(?:-[a-z0-9]+){3,}" + TXT,
    },
    "the project's work said to be a person's": {
        "hand + written": r"\bhand\s*-?\s*" r"written\b",
        "by + hand": r"\bby\s+" r"hand\b",
        "hand + edit": r"\bhand[\s-]*" r"edit",
    },
    "a limit said to be a brief's": {
        "the + brief": r"\bthe\s+" r"brief\b",
    },
}
CHECKS = {check: re.compile("|".join(forms.values()), re.I) for check, forms in FORMS.items()}


def tracked_texts():
    """(path, text) of every file git tracks that is present and holds no NUL byte."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in sorted(n for n in listed.decode("utf-8", errors="replace").split("\0") if n):
        path = ROOT / name
        data = path.read_bytes() if path.is_file() else b"\0"
        if b"\0" not in data:
            yield name, data.decode("utf-8", errors="replace")


def hits(pattern: re.Pattern, name: str, text: str) -> list[str]:
    """'file:line: the line' for every match (a match may run across a line break)."""
    lines = text.split("\n")
    found = []
    for m in pattern.finditer(text):
        line = text.count("\n", 0, m.start()) + 1
        found.append(f"{name}:{line}: {lines[line - 1].strip()}")
    return found


def test_the_repository_has_files_to_read():
    texts = dict(tracked_texts())
    assert "README.md" in texts and "labs/lab1_latch/README.md" in texts and len(texts) > 100, sorted(texts)


@pytest.mark.parametrize("check", sorted(CHECKS))
def test_no_file_uses_the_words(check):
    found = [h for name, text in tracked_texts() for h in hits(CHECKS[check], name, text)]
    assert not found, f"{check}:\n" + "\n".join(found)


# Each form on a planted text that holds it, and clean wording that no check may flag.
PLANTED = {
    "a path through references/ to a file": ["Reading: `../shared/" "references/" "004_72724682edf4c9da" ".txt`",
                                             "see shared/" "references/" "INDEX" ".md for the list"],
    "NNN_<16 hex>.txt": ["and `001_b1ff62af45ba839c" ".txt` (setup and hold)"],
    "a reference file's name": ["the paper (" + REFERENCE_STEMS[1] + ".txt), section III",
                                "cp " + REFERENCE_STEMS[0] + ".txt .",
                                "the lecture, " + REFERENCE_STEMS[2].upper() + ".TXT",
                                "the comparison in " + REFERENCE_STEMS[3] + ".txt"],
    "a name of their shape (four words or more, hyphenated, .txt)": ["a copied note, some-other-reference-" "document.txt"],
    "hand + written": ["the layout matches your hand" "-written schematic", "Hand" " written test case",
                       "a HAND" "WRITTEN stand-in", "from their hand" "-\nwritten schematics"],
    "by + hand": ["labelled by" " hand"],
    "hand + edit": ["faults a generator or a hand" " edit can make", "hand" "-edited"],
    "the + brief": ["every part of the" " brief not yet built", "The" " Brief's figure of merit",
                    "a part of the\n" "brief"],
}
CLEAN = [
    "the layout matches the cell's written schematic (the lab's schematic, not derived from the layout)",
    "a damaged copy of a cell; copy a document into your folder if you need it at hand",
    "Reading: *Clocking and Latches* (Oklobdzija), section 1.2.2 \"Parameters of Bi-Stable Elements\"",
    "*An Overlap-Contention Free True-Single-Phase Clock Dual-Edge-Triggered Flip-Flop*, section III",
    "the router net list nets.txt; build/sta/typ_endpoints.txt; the references are cited by title",
    "a limit is the specification's (targets.toml, the lab's handout); the dynamic latch holds briefly",
    "the keeper fights briefly, and the handout says so",
]


@pytest.mark.parametrize("check", sorted(FORMS))
def test_each_check_finds_what_it_is_for(check):
    """Every form of the check, on its own pattern and through the check, finds each planted text
    (on the line it is on); no check flags the clean wording."""
    planted = {form: PLANTED[form] for form in FORMS[check]}
    missed = [(form, text) for form, texts in planted.items() for text in texts
              if not hits(re.compile(FORMS[check][form], re.I), "planted", text)
              or not hits(CHECKS[check], "planted", text)]
    assert not missed, missed
    where = [hits(CHECKS[check], "planted", "a clean line\n" + texts[0]) for texts in planted.values()]
    assert all(w and w[0].startswith("planted:2: ") for w in where), where
    flagged = [h for text in CLEAN for other in CHECKS.values() for h in hits(other, "clean", text)]
    assert not flagged, flagged
