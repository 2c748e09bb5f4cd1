# Retarget benchmark

15 cells t272 -> t408 in 0.21 s, 13.9 ms per cell (GDS read and write included).
