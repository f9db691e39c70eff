two_pole.json holds two loops T(f) = dc_gain / ((1 + jf/p1) (1 + jf/p2)), the inputs of the phase-margin tests. Their unity-gain frequencies solve |T| = 1, and the margins are 180 - atan(fu/p1) - atan(fu/p2) in degrees, both worked out from these formulas and no simulation.
