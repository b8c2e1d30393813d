name: follower_named_wrong
release: 1
function: "Z = S ? B : A, with S_N the complement of S"
legal: "S ^ S_N"
ports:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: S, direction: input}
  - {name: S_N, direction: input}
  - {name: Z, direction: output, function: "(!S & A) | (S & B)"}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
standby:
  - {S: 0, S_N: 1, A: 0, B: 0}
  - {S: 1, S_N: 1, A: 0, B: 0}
