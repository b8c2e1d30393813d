name: andn2
function: "Y = A & !B"
ports:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: Y, direction: output, function: "A & !B"}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
