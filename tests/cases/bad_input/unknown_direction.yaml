name: unknown_direction
ports:
  - {name: A, direction: sideways}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
