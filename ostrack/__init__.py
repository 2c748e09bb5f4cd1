"""ostrack: a SKY130 standard-cell library generator and row-template retargeter."""
import os

__version__ = "0.1.0"

# ngspice is built with OpenMP, whose idle threads busy-wait by default: two ngspice processes
# sharing two CPUs then spin against each other. Measured here (an ss inv_2 arc under
# `taskset -c 0,1`): one process 3.4 s; two at once 65 s each; two at once with a passive wait
# policy 3.5 s. Results are unchanged (same threads, only how idle ones wait). Every ngspice
# run is a child of a process that imports ostrack, so setting it here covers them all.
os.environ.setdefault("OMP_WAIT_POLICY", "passive")
