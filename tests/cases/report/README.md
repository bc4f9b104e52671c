The folder signoff/ is a stand-in for a sign-off folder of the mdac stage, written for
tests/test_report.py, which runs `namset report mdac` on it. It holds the files that the report
reads and nothing else: spec/values.csv, the step bench's run.log, the loop bench's command.log
and the noise bench's command.log at each of the nine corners.

The ota_gain and settling rows of values.csv, the offset row and the settle_error_pct and tau_ns
lines of the step logs are copied from the sign-off run in build/signoff/mdac, in which the ota_ac
bench ran on the extracted OTA and the step bench on the stage schematic (benches/step.sp with
sha256 0ddee90e, as listed in that run's report.json).

The phase_margin rows of values.csv and the crossover_mid_mhz line of each loop log are copied from
`signoff sim signoff/mdac.toml loop --schematic -j 2` at commit 05a081e, on the stage schematic.

The noise figures are not simulated. The noise rows of values.csv (140 uV at every corner) and
the whole of every spec/noise/<corner>/command.log (140 uV in all, 72 uV sampled, 120 uV from
the amplifier) are made up, with the names that benches/noise.py
prints, in round numbers whose differences and shares the tests state directly. The groups are
given at the middle level only, the largest of the three amplifier parts.
