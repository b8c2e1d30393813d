# A kit inverter and a kit buffer drive the same net, which settles between the rails.
name: kit_off_rail
function: "Z = !A"
ports:
  - {name: A, direction: input}
  - {name: Z, direction: output, function: "!A"}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
standby:
  - {A: 0}
kit_equivalent:
  cells: [sg13g2_inv_1, sg13g2_buf_1]
  area_um2: 12.70
  instances:
    inverter: {cell: sg13g2_inv_1, A: A, Y: Z}
    buffer: {cell: sg13g2_buf_1, A: A, X: Z}
