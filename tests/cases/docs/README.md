# Planted doc claims (tests/test_docclaims.py)

`claims_false.md`: one false claim per line, each of one kind the doc check reads (a make
target, an `ostrack` subcommand and option, a `python -m` module, subcommand and option, a
dotted name, a repository path, a test name, a spec.yaml key). Each must be reported, one
problem per line. `claims_true.md`: the same claims with the name made true; none may be
reported. Written for this project, not taken from elsewhere.
