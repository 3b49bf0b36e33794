import os
import pathlib
import sys

# one thread for NumPy's linear algebra (signoff sets OMP_NUM_THREADS=1 for the benches it runs): a
# threaded BLAS on a loaded machine ran the neighbours' source solves (model/xtalk.py) many times slower
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'benches'))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'model'))
