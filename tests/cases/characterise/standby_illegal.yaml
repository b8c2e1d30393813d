name: standby_illegal
release: 1
function: "Z = A | B, with A and B never high together"
legal: "!(A & B)"
ports:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: Z, direction: output, function: "A | B"}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
standby:
  - {A: 0, B: 0}
  - {A: 1, B: 1}
