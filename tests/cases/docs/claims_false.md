`make reportchek`
`make drcx-t272`
`ostrack retarget IN.gds --from t272 --to t408 --sizeing keep -o OUT.gds`
`ostrack retargett IN.gds`
`python -m ostrack.libchar chek -t t272`
`python -m ostrack.libchar check --forse`
`python -m ostrack.verify.docclaim`
`ostrack.retarget.retarget_gdss`
`ostrack/verify/docclaim.py`
`tests/test_retarget.py::test_pin_extended_onto_crossingg`
`bounds.lib_limits.tight_rell`
`schematics/{inv_1,inv_9}.cdl`
