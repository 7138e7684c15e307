# The spur read too soon after the converters' release at ss

Cause: the first form of the period-step bench released the converters at the refresh of cycle 1 and read the spur over cycles 6 and 7. At ss the converter time constant is 6 to 8 cycles, and converter 1 was still equalizing the wrap interval, which carries the static error (-4.6 ps), so the ten output periods were still unequal. The spur read -29.5 dBc there, where the last form of the bench had read -42.1 dBc about ten cycles after release (`signoff sim ... loop --corner ss`, schematic).

Fix: the spur and the static error are read over cycles 10 and 11, eight whole cycles after the release, and the step comes at edge 12. CI then read -37.0 dBc at ss and -47.1 dBc at tt. At ff the converter array still rings at that point (-31.0 dBc), which is the converter loop's own fault (R31, R33).
