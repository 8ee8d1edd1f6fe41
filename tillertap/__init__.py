# ------------------------------------------------------------------
# tillertap: measurements for the tiller-tap benches
# ------------------------------------------------------------------

import os

# Keep BLAS to one thread before numpy loads. Benches run side by side,
# and threads only slow down the small products used here.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
