# cell named outside the library
cell = "inv_1"
