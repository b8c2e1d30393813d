name: idealbuf
release: 1
function: "Z = A"
ports:
  - {name: A, direction: input}
  - {name: Z, direction: output, function: A}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
standby:
  - {A: 0}
