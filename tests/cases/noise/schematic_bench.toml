# the noise bench on the schematic stage (build/xschem/mdac.spice from make netlists), input-referred uV,
# copied from build/signoff/mdac.sim.noise/spec/noise/<corner>/command.log of
#   taskset -c 6,7 signoff sim signoff/mdac.toml noise --schematic --corner <corner> -j 2
# on commit 05a081e; groups at the worst output level (level, in V)

[tt]
total = 129.0014
sampled = 62.7369
amplifier = 112.7184
level = 1.5
pair = 49.3927
tail = 7.9522
sink = 79.1105
cascode_n = 13.6509
mirror_p = 39.2909
cascode_p = 10.3307
booster = 37.6777
bias = 21.0824
switches = 15.5936
capacitors = 0.0725

[ss_hot]
total = 139.3682
sampled = 64.2993
amplifier = 123.6491
level = 1.5
pair = 52.6784
tail = 8.2128
sink = 86.958
cascode_n = 15.0438
mirror_p = 44.4458
cascode_p = 11.7222
booster = 41.7942
bias = 21.3141
switches = 18.5667
capacitors = 0.0656

[ff_hot_low]
total = 146.4165
sampled = 72.9126
amplifier = 126.9706
level = 1.5
pair = 54.3373
tail = 8.8317
sink = 89.5221
cascode_n = 15.1799
mirror_p = 45.4825
cascode_p = 11.7835
booster = 42.2334
bias = 23.4126
switches = 17.5229
capacitors = 0.0692
