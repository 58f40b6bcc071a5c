import os

# One BLAS thread a process. Benches run side by side under signoff, and with a
# thread per core numpy spent as much CPU spinning as computing.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
