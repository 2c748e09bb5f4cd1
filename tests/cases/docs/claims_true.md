`make reportcheck`
`make drc-t272`
`ostrack retarget IN.gds --from t272 --to t408 --sizing keep -o OUT.gds`
`ostrack retarget IN.gds`
`python -m ostrack.libchar check -t t272`
`python -m ostrack.libchar check --force`
`python -m ostrack.verify.docclaims`
`ostrack.retarget.retarget_gds`
`ostrack/verify/docclaims.py`
`tests/test_retarget.py::test_pin_extended_onto_crossing`
`bounds.lib_limits.tight_rel`
`schematics/{inv_1,inv_2}.cdl`
