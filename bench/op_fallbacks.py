#!/usr/bin/env python3
"""Counts the operating points that ngspice reached only through its transient fallback."""

import os
import sys
from pathlib import Path

FALLBACK = "Transient op started"


def fallbacks(log_text):
    if "Circuit:" not in log_text:
        raise ValueError("this is not an ngspice log")
    return sum(1 for line in log_text.splitlines() if FALLBACK in line)


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        count = fallbacks(log.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        sys.exit(f"op_fallbacks: {log}: {error}")
    print(f"op_fallbacks = {count}")


if __name__ == "__main__":
    main()
