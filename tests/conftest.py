import os
import sys
from pathlib import Path

# set before numpy loads: the loop matrices are small and threaded BLAS only slows them
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
