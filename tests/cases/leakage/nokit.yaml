name: nokit
function: "Z = !A"
ports:
  - {name: A, direction: input}
  - {name: Z, direction: output, function: "!A"}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
standby:
  - {A: 0}
kit_equivalent:
  cells: [nokit]
  area_um2: 5.44
  instances:
    inverter: {cell: nokit, A: A, Y: Z}
