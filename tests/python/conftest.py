"""Python test session"""

import os

# Hold ngspice and numpy to one thread in every test and its subprocesses, as signoff does. Set it here,
# before any test module imports numpy, because OpenBLAS reads it once at import.
os.environ.update({"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"})
