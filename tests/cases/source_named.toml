# source named apart from the settings file
cell = "sable8t_source_named"
source = "cif_good.cif"
