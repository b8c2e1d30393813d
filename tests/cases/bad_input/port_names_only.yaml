name: port_names_only
ports: [A, Z, VDD, VSS]
