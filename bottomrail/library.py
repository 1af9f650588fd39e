import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS_DIR = os.path.join(ROOT, "cells")


def cell_names(cells_dir=CELLS_DIR):
    """Every row cell of the library: each folder cells/NAME that holds its generator NAME.py."""
    return sorted(name for name in os.listdir(cells_dir)
                  if os.path.isfile(os.path.join(cells_dir, name, f"{name}.py")))
