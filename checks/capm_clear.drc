# MIM clearance check
#
# The kit's rule capm.10 says that a MIM capacitor must not straddle nwell,
# diff, tap, poly, li1 or met1. The sign-off decks do not hold it, so this
# check stands in. It is kept stricter than the rule's words: no shape of
# those layers may lie under a MIM at all.
#
# klayout -b -r checks/capm_clear.drc -rd input=CELL.gds -rd report=CELL.lyrdb

source($input)
report("MIM clearance", $report)
threads(1)

capm = input(89, 44)
under = {
  "nwell" => input(64, 20),
  "diff" => input(65, 20),
  "tap" => input(65, 44),
  "poly" => input(66, 20),
  "li1" => input(67, 20),
  "met1" => input(68, 20),
}

# flag every overlap
found = 0
under.each do |name, layer|
  overlap = layer & capm
  overlap.output("capm.10/#{name}", "#{name} under a MIM capacitor")
  found += overlap.count
end

puts "capm_clear: #{found} shapes under MIM capacitors in #{source.cell_name}"
raise "#{found} shapes under MIM capacitors" if found > 0
