import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'benches'))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'model'))
