name: max_sites_word
ports:
  - {name: A, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
max_sites: nine
