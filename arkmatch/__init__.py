"""arkmatch: matching-driven sizing of an integrate-and-fire event pixel on SKY130."""

import os

# Hold numpy's BLAS to one thread. A bench's post script runs beside one ngspice per core, and the start-up spin of
# BLAS threads cost four times the script's own work (1.2 s against 0.3 s of processor time a rate run).
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
