# ---------------------------------------------------------------------------
# guard_ring.drc: closed, wide and contacted guard rings for SKY130
# ---------------------------------------------------------------------------

RING_WIDTH = 0.34

cell_name = $cell || "?"
failures  = []

begin

  # -------------------------------------------------------------------------
  # Input
  # -------------------------------------------------------------------------

  raise "no layout given (-rd gds=PATH)"  if !$gds || $gds.empty?
  raise "no top cell given (-rd cell=NAME)" if !$cell || $cell.empty?
  raise "cannot read #{$gds}" unless File.file?($gds) && File.readable?($gds)

  # KLayout resolves a relative report path against the layout folder and
  # saves the report after the summary is printed. Make the path absolute and
  # check its folder before the run.
  if $report && !$report.empty?
    report_path = File.expand_path($report)
    raise "cannot write #{report_path}" unless File.writable?(File.dirname(report_path))
  end

  source($gds, $cell)
  report("guard ring check of #{$cell}", report_path) if report_path

  nwell = polygons(64, 20)
  diff  = polygons(65, 20)
  tap   = polygons(65, 44)
  poly  = polygons(66, 20)
  licon = polygons(66, 44)
  li1   = polygons(67, 20)
  nsdm  = polygons(93, 44)
  psdm  = polygons(94, 20)

  # -------------------------------------------------------------------------
  # Derived layers
  # -------------------------------------------------------------------------

  gate      = poly & diff
  nmos_gate = gate - nwell
  pmos_gate = gate & nwell

  p_ring = (tap & psdm) - nwell
  n_ring = (tap & nsdm) & nwell

  # A cell without gates would otherwise pass
  raise "no transistor gate in #{$cell}" if gate.is_empty?

  # -------------------------------------------------------------------------
  # Checks
  # -------------------------------------------------------------------------

  # A ring with a gap has no hole and guards nothing
  checks = [
    ["nmos_unguarded", "NMOS gate outside a closed P+ ring",       nmos_gate.not_inside(p_ring.holes)],
    ["pmos_unguarded", "PMOS gate outside a closed N+ ring",       pmos_gate.not_inside(n_ring.holes)],
    ["p_ring_width",   "P+ ring narrower than #{RING_WIDTH} um",   p_ring.width(RING_WIDTH.um)],
    ["n_ring_width",   "N+ ring narrower than #{RING_WIDTH} um",   n_ring.width(RING_WIDTH.um)],
    ["p_ring_licon",   "P+ ring without licon",                    p_ring.not_covering(licon)],
    ["n_ring_licon",   "N+ ring without licon",                    n_ring.not_covering(licon)],
    ["p_ring_li1",     "P+ ring tap not covered by li1",           p_ring - li1],
    ["n_ring_li1",     "N+ ring tap not covered by li1",           n_ring - li1],
  ]

  # -------------------------------------------------------------------------
  # Markers
  # -------------------------------------------------------------------------

  checks.each do |name, text, markers|
    count = markers.data.count
    next if count == 0
    markers.output(name, text)
    failures << [text, count]
  end

# Status 2 marks a check that could not run. A Ruby syntax error or a
# failed report save still gives KLayout status 1.
rescue StandardError => e
  puts "guard_ring #{cell_name}: not checked, #{e.message}"
  exit(2)
end

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

if failures.empty?
  puts "guard_ring #{cell_name}: clean"
  exit(0)
end

puts "guard_ring #{cell_name}: #{failures.sum { |_, count| count }} violations"
failures.each { |text, count| puts "  #{text}: #{count}" }
exit(1)
