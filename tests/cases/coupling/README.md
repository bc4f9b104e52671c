The netlists in this folder are written by make_cases.py and read by tests/test_coupling.py. Each is a
stand-in for the flat stage netlist of the extraction, with subcircuit mdac, a few devices of the ota
and the switches, 18 cap_cmim units between sum and ns and 6 between sum and nf. Every case also
holds the same wiring that the check must leave out: sum to vss and to xota_fb, and nf, ns and vout
to each other and to vss.

| Case | Wiring on sum or fault | Result |
|------|------------------------|--------|
| pass | sum-vout 0.031 fF, sum-nf 0.062 + 0.040 fF (one line in each node order), sum-ns 0.250 + 0.050 fF | pass, 0.133 fF |
| over | sum-vout 0.1201 fF, sum-nf 0.0800 fF | fail, 0.2001 fF |
| under | sum-vout 0.0800 fF, sum-nf 0.1199 fF | pass, 0.1999 fF |
| orders | each pair in both node orders, one line of each pair in upper case | pass, 0.070 + 0.050 fF |
| suffixes | values written as 30a, 0.02f, 0.00004p, 0.01fF and a plain 1.0e-17 | pass, 0.050 + 0.060 fF |
| continued | the value of the sum-vout line on a continuation line | pass, 0.040 + 0.102 fF |
| no_sum | the summing node named xota_vinn | fail |
| no_nf | the Cf bottom plates named cf_b | fail |
| no_vout | the output named out | fail |
| split_sum | one finger of the input device on a net xota_vinn beside sum | fail |
| no_mdac | the subcircuit named stage | fail |
| missing_value | a wiring line without its value | fail |
| extra_field | a wiring line with a second value | fail |
| bad_value | the value 6.2e-17x | fail |
| negative | the value -6.2e-17 | fail |
| infinite | the value 6.2e400, beyond the range of a double | fail |
| exponent_and_scale | the value 6.2e-17f | fail |
| parameter | a wiring line with m=2 | fail |
| dangling | a continuation line right after the title | fail |

The garbled cases are the pass case with its line `nf sum 6.2e-17` changed.
