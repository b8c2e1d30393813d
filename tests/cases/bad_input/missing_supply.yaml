name: missing_supply
ports:
  - {name: A, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
