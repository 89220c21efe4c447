import os

# the fits are small, so one BLAS thread per process avoids oversubscribing the pool. It is set here, before
# numpy is loaded, so that the exgp command and python -m exgp both have it.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
