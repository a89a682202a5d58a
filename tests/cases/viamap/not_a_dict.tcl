name not_a_dict
sites 3
conductors
