name: duplicate_device
ports:
  - {name: A, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
