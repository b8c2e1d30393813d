# B is left to the characteriser's default in the state, which the leakage bench does not allow.
name: unnamed_input
function: "Z = !(A & B)"
ports:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: Z, direction: output, function: "!(A & B)"}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
standby:
  - {A: 0, B: 1}
  - {A: 1}
kit_equivalent:
  cells: [sg13g2_nand2_1]
  area_um2: 7.26
  instances:
    nand: {cell: sg13g2_nand2_1, A: A, B: B, Y: Z}
