values.csv, mac.csv and mac_circuit.csv are hand-made inputs of the datasheet generator's tests, in the formats of signoff's values.csv and of the model bench's MAC column file. Their numbers give known answers and come from no simulation.
