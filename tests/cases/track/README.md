`unit_block.sp` holds the unit-current devices of the track block as they stood when replica A had 6400
units under a master of two: 8 res_high_po of W 0.35 and L 77.5 (78.07 kOhm each at tt, 27 C), so VREF/RU
is 640.4 nA and the unit current 50.03 pA. The tests edit copies of it.
