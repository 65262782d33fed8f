# A save command does not survive reset

The mismatch check sent `save v(win_e) ...` once after loading the deck and then ran alterparam, reset and tran. The first measurement after the reset failed with "no such vector as 'v(win_e)'", because reset rebuilds the circuit from the deck and drops the save list given in the control language. The search keeps its saved nodes in a .save line of the deck, and the check sends its extra save after each reset.
