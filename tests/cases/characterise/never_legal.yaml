name: never_legal
release: 1
function: "Z = A & B"
legal: "A & !A"
ports:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: Z, direction: output, function: "A & B"}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
standby:
  - {A: 0, B: 0}
