# Code step over 10 ps at code 0 after the stage bias was stacked

Cause: with the stacked starving devices (`stage-bias-mismatch.md`), the full line sweep at tt and -40 C gave a step of 10.26 ps from code 0 to code 1 at 0.27 V, where code 0 takes 243.9 ps. The bar is 10 ps where a stage sits at 200 to 250 ps, and the same step was 9.26 ps with the single 2-fin devices. While in_p is low, sp is pulled to vss. When the switch turns on, xp shares charge with sp, and this first drop is a larger part of the swing when xp carries the least load. The upper starving device now has 4 fins on sp instead of 2, so the drop grew, the code-0 delay fell by 2.2% and the first band bit added more delay at code 0 than anywhere else (8.7 to 9.3 ps for the same bit at higher codes).

Fix: the bit-0 capacitor was cut from 0.223 to 0.208 fF. The same sweep gives 9.42 ps from code 0 to code 1, and the largest step where a stage sits at 200 to 250 ps is now that one. The steps where bit 0 rolls over grow, so the whole grid at tt and -40 C now reads 10.13 ps from code 3 to 4 and 10.03 ps from code 11 to 12 at 0.27 V. Those codes are outside 200 to 250 ps there.
