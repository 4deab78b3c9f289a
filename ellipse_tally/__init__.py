"""Measurement code and behavioural model of the ellipse-tally converter."""

import os

# numpy's OpenBLAS starts a thread a core on import, which took 0.3 to 0.5 s of CPU time in every
# bench process on this machine; the algebra here is far too small to gain from them
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
