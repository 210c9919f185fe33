import re
import shutil
import subprocess
from pathlib import Path
from xml.etree import ElementTree

from ...errors import ArupixError
from ...kits import kit_by_name

MAIN_DECK = "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
EXTRA_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"

# The kit's decks with the switches that signoff gives them: the main deck once for the front end and
# once for the back end, then the deck of the remaining rules, recommended rules included.
DECKS = {
    "front": (MAIN_DECK, {"run_mode": "deep", "no_beol": "true", "no_offgrid": "true", "no_angle": "true",
                          "no_pin": "true", "no_forbidden": "true"}),
    "back": (MAIN_DECK, {"run_mode": "flat", "no_feol": "true"}),
    "extra": (EXTRA_DECK, {"run_mode": "flat"}),
}
COMMON = {"thr": 1, "threads": 1, "no_recommended": "false"}
# A deck that reached its end says so in its log.
FINISHED = re.compile(r"(tables '[\w ]+'|maximum ruleSet) completed")


class DeckError(ArupixError):
    pass


def read_report(path, top):
    """The rules that a KLayout report declares and the number of violations of each, as two dicts."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DeckError(f"{path}: the deck's report cannot be read: {error}") from None
    if root.findtext("top-cell") != top or root.find("items") is None:
        raise DeckError(f"{path}: no report on the cell {top}")
    rules = {entry.findtext("name"): " ".join((entry.findtext("description") or "").split())
             for entry in root.iterfind(".//categories/category")}
    counts = {}
    for item in root.iterfind("items/item"):
        rule = item.findtext("category", "").strip("'\"")
        counts[rule] = counts.get(rule, 0) + 1
    return rules, counts


def run_decks(gds, top, folder, names=tuple(DECKS)):
    """The kit's KLayout DRC decks on one cell: (the rules they declared, {rule: violations}).

    Raises DeckError when KLayout is missing, a deck stops early or its report cannot be read.
    """
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DeckError("klayout is not on the PATH")
    root = kit_by_name("ihp-sg13g2").root
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    declared, found = {}, {}
    for name in names:
        deck, switches = DECKS[name]
        path = root / deck
        if not path.is_file():
            raise DeckError(f"{path}: the kit's deck is missing")
        report, log = folder / f"{name}.lyrdb", folder / f"{name}.log"
        report.unlink(missing_ok=True)
        values = {"input": Path(gds).resolve(), "report": report.resolve(), "top_cell": top, "topcell": top,
                  "log": (folder / f"{name}.deck.log").resolve()} | COMMON | switches
        argv = [klayout, "-b", "-r", str(path)] + [word for key, value in values.items()
                                                   for word in ("-rd", f"{key}={value}")]
        result = subprocess.run(argv, cwd=folder, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not FINISHED.search(result.stdout):
            raise DeckError(f"{path.name} stopped early; see {log}")
        rules, counts = read_report(report, top)
        declared |= rules
        for rule, count in counts.items():
            found[rule] = found.get(rule, 0) + count
    return declared, found
