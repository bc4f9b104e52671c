Inputs of tests/test_layout_term.py, written for it in the form of the values.csv that signoff leaves
in spec/: extracted.csv holds the gain error at tt on the layout netlist among other rows, and
schematic.csv that of a `signoff sim ... residue --corner tt --schematic` run.
