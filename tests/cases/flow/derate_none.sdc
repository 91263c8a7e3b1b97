set_load -pin_load 0.0100 [get_ports {cal}]
