# no cell name
source = "inv_1.cif"
