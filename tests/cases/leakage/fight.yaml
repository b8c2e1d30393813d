# An inverter whose output an always-on PMOS holds between the rails while A = 1.
name: fight
function: "Z = !A"
ports:
  - {name: A, direction: input}
  - {name: Z, direction: output, function: "!A"}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
standby:
  - {A: 0}
  - {A: 1}
kit_equivalent:
  cells: [sg13g2_inv_1]
  area_um2: 5.44
  instances:
    inverter: {cell: sg13g2_inv_1, A: A, Y: Z}
