name: inv_nand2
function: "Z = !(!A & B)"
ports:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
