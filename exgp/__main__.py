import os
import sys

# the fits are small, so one BLAS thread per process avoids oversubscribing the pool
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from .cli import main  # noqa: E402

sys.exit(main())
