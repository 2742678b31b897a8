import sys
from pathlib import Path

# the project's packages (model) import from the root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
