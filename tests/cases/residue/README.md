The files good.txt, offsets.txt and negative.txt are written by make_cases.py in this folder. Each
holds the 27 conversions of the Spec's plan in the layout of the residue deck's wrdata file, with
vout taken from the model 4 Vin* - 3 Vdac and moved by a chosen slope and offset in each DAC segment,
as listed in the script. They have no comment line, because the post script reads the first line as
the column names.

The script is run from the top of the repository as `PYTHONPATH=.:benches python3
tests/cases/residue/make_cases.py`, so that it finds the namset package and the post script.
