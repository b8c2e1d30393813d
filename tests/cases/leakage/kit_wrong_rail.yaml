# An inverter beside a kit buffer: the kit's output is at the wrong rail.
name: kit_wrong_rail
function: "Z = !A"
ports:
  - {name: A, direction: input}
  - {name: Z, direction: output, function: "!A"}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
standby:
  - {A: 0}
kit_equivalent:
  cells: [sg13g2_buf_1]
  area_um2: 7.26
  instances:
    buffer: {cell: sg13g2_buf_1, A: A, X: Z}
