name: yaml_syntax
ports: [{name: A, direction: input}
