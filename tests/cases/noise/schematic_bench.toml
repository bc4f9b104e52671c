# the noise bench on the schematic stage (build/xschem/mdac.spice from make netlists), input-referred uV,
# copied from build/signoff/mdac.sim.noise/spec/noise/<corner>/command.log of
#   taskset -c 0-5 signoff sim signoff/mdac.toml noise --schematic --corner <corner> -j 6
# on commit 6a5a31d (the sizes written in 75c2e18); groups at the worst output level (level, in V)

[tt]
total = 129.6964
sampled = 63.3953
amplifier = 113.1467
level = 1.5
pair = 49.5776
tail = 8.0030
sink = 79.3977
cascode_n = 13.7020
mirror_p = 39.4092
cascode_p = 10.3670
booster = 37.8727
bias = 21.2417
switches = 15.5673
capacitors = 0.0723

[ss_hot]
total = 140.0675
sampled = 64.9513
amplifier = 124.0977
level = 1.5
pair = 52.8725
tail = 8.2607
sink = 87.2625
cascode_n = 15.0883
mirror_p = 44.5798
cascode_p = 11.7527
booster = 42.0069
bias = 21.4474
switches = 18.5488
capacitors = 0.0655

[ff_hot_low]
total = 147.2046
sampled = 73.6868
amplifier = 127.4341
level = 1.5
pair = 54.5339
tail = 8.8844
sink = 89.8335
cascode_n = 15.2289
mirror_p = 45.6182
cascode_p = 11.8186
booster = 42.4408
bias = 23.5909
switches = 17.4969
capacitors = 0.0691
