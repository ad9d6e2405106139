# source in another folder, named relative to this file
cell = "sable8t_source_folder"
source = "../../source/inv_1.cif"
