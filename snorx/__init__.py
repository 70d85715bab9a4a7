import os

# numba compiles for the build machine's own processor unless told otherwise, which is the -march=native
# hazard; the kernels are compiled for a generic x86-64 instead
os.environ.setdefault("NUMBA_CPU_NAME", "generic")
