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

import pytest  # noqa: E402


@pytest.fixture(autouse=True)
def _run_store_in_tmp(tmp_path_factory, monkeypatch):
    """Every test's stored runs go to a store of its own (benches/runstore.py), never build/runstore."""
    import runstore
    monkeypatch.setattr(runstore, "STORE", tmp_path_factory.mktemp("runstore"))
