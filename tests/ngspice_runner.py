"""Batch ngspice runs for the tests"""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_ngspice(deck_text, folder):
    """Run one deck in batch mode from the project's root and return all that ngspice printed."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    deck = Path(folder) / "deck.sp"
    deck.write_text(deck_text)
    print(f"running ngspice on {deck}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr
