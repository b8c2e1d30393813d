# The inverter drawn as it should be, beside sg13g2_inv_1.
name: inverter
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
