import os
import sys

# the model's matrices are 3 by 3, and the idle threads of a threaded BLAS cost
# about a CPU-second a run on a many-core machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from model.cli import main

sys.exit(main(sys.argv[1:]))
