name: max_sites_short
ports:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
max_sites: 5            # the cell needs 6
