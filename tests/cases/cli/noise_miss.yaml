# tt.yaml with a noise limit that the stage cannot meet, for a listed miss
stage: mdac
kit: ihp-sg13g2
lock: null

gain: 4
output_range: [0.3, 1.5]
vcm: 0.9
references: {vrl: 0.3, vrh: 1.5}
fclk: 10.0e+6
load: 0.5e-12

# p1 falls one gap before p2 rises at half the period, and p2 falls one gap before p1 rises
clock:
  gap: 2.0e-9
  edge: 0.5e-9

settling:
  accuracy: 5.0e-4
  window: 40.0e-9
  time: 37.0e-9

noise:
  limit: 60.0e-6
  aim: 60.0e-6
  band: [1.0e+3, 10.0e+9]

current:
  limit: 350.0e-6
  aim: 330.0e-6
  ibias: 10.0e-6

temperature: [-40, 85]

corners:
  - {name: tt, process: tt, vdd: 3.3, temperature: 27, cap: typ}

# values that are not computed
assumptions:
  # 29.5 fF of wiring on the ota's inverting input in its extraction (make standin), and 10 fF for the
  # stage's route of sum: 40 um of TopMetal1 2 um wide between vss shields 1.64 um away, at 0.2 fF/um
  # from the sidewall, area and fringe values of the kit's Magic extraction rules, and 2 fF for the
  # via stack and the sum switch
  sum_parasitic: 39.5e-15
  coupling: 0.2e-15
  output_parasitic: 40.0e-15
  sink_vds: 0.15
  cascode_ratio: 0.55
  bias_current: 15.0e-6
  booster_current: 25.0e-6

capacitors:
  cf_units: 6
  unit_side: [4.0, 12.0]
  side_step: 0.05

# channel length (um), and gm/ID (1/V) at tt and 27 C for the devices whose current density is chosen
ota:
  pair: {l: 0.45, gm_id: [10.0, 16.0]}
  tail: {l: 1.0}
  sink: {l: 0.9}
  cascode_n: {l: 0.45, gm_id: 19.7}
  mirror_p: {l: 0.9, gm_id: 8.8}
  cascode_p: {l: 0.9, gm_id: 8.1}
  finger_width: 10.0

# width and length (um) of the switches of xschem/mdac.sch and of the inverter that makes p2b
switches:
  Msum: {w: 2.0, l: 0.45}
  Mins: {w: 10.0, l: 0.45}
  Minf: {w: 10.0, l: 0.45}
  Mdac: {w: 10.0, l: 0.45}
  Mfb: {w: 10.0, l: 0.45}
  Mrst: {w: 10.0, l: 0.45}
  Minvp: {w: 4.0, l: 0.45}
  Minvn: {w: 2.0, l: 0.45}
