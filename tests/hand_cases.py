# ----------------------------------------------------------------------
# hand_cases.py  shared parts of the hand-calculation tests
# ----------------------------------------------------------------------


def run_cases(label, folders, expected, attempt):
    """Runs attempt(folder) -> (passed, message) on each case folder. A
    case passes when its verdict is a pass and the table wants None, or a
    failure whose message holds the text the table gives."""
    folders = sorted(folders)
    names = [path.name for path in folders]
    if names != sorted(expected):
        print(f"FAIL {label} cases: folders {names} differ from the table")
        return 1
    failures = 0
    for folder in folders:
        try:
            passed, message = attempt(folder)
        except (OSError, ValueError) as error:
            passed, message = False, str(error)
        wanted = expected[folder.name]
        good = passed if wanted is None else (not passed and wanted in message)
        failures += not good
        print(f"{'pass' if good else 'FAIL'} {label} case {folder.name}: "
              f"{'passed' if passed else 'failed'} with {message}")
    print(f"{len(folders) - failures} passed, {failures} failed")
    return 1 if failures else 0


def run_folder_cases(label, cases, expected, check):
    """Cases that share one deck and one folder of cells: each case folder
    holds run.log and may hold its own deck.spice, and check(deck, log,
    cells) gives (passed, message)."""
    def attempt(folder):
        deck = folder / "deck.spice"
        if not deck.exists():
            deck = cases / "deck.spice"
        return check(deck, folder / "run.log", cases / "cells")
    folders = [path for path in cases.iterdir() if path.is_dir() and path.name != "cells"]
    return run_cases(label, folders, expected, attempt)


def figure_value(name, text, already):
    """The number of one printed figure; a figure printed twice or one
    that is no number stops the check."""
    if already:
        raise ValueError(f"figure {name} is printed twice")
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"figure {name} = '{text}' is no number") from None


def judge_files(judge, deck_path, log_path, spice_folder):
    """judge(deck, log, read_cell) on a bench deck, its log and a folder of
    cells named CELL.spice."""
    def read_cell(cell):
        return (spice_folder / f"{cell}.spice").read_text()
    return judge(deck_path.read_text(), log_path.read_text(), read_cell)
