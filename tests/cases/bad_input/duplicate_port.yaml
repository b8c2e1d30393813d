name: duplicate_port
ports:
  - {name: A, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
  - {name: A, direction: input}
