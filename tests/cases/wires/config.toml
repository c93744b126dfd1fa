# Configuration for the wire report's tests
include = "tests/cases/wires/limits.toml"

[[spec]]
name = "errors"
figure = "beta.errors"
max = 0
