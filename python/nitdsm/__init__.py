import os

# The loop matrices are small: threaded BLAS only slows them down and takes
# cores from the simulations running beside them.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
