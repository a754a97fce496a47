# implant rules that the kit's klayout deck does not check; butted junctions are not excused
source($input)
report("implants", $report)

diff = input(65, 20)
tap = input(65, 44)
nwell = input(64, 20)
psdm = input(94, 20)
nsdm = input(93, 44)
pplus = (diff + tap) & psdm
nplus = (diff + tap) & nsdm

checks = [
  ["psd.5a", "min. enclosure of diffusion or tap by psdm: 0.125 um", psdm.enclosing(pplus, 0.125, euclidian)],
  ["nsd.5a", "min. enclosure of diffusion or tap by nsdm: 0.125 um", nsdm.enclosing(nplus, 0.125, euclidian)],
  ["implants", "psdm overlaps nsdm", psdm & nsdm],
  ["ntap", "n+ tap outside n-well", (tap & nsdm) - nwell],
  ["ptap", "p+ tap inside n-well", tap & psdm & nwell],
]
markers = 0
checks.each do |name, text, found|
  found.output(name, text)
  markers += found.count
  puts "#{name}: #{found.count}"
end
raise "#{markers} implant markers in #{$input}" if markers > 0
