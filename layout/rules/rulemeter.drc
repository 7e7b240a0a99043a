require "json"

$top_cell ? source($input, $top_cell) : source($input)
report("Rule meter: LU.b and wide-metal spacing", $report || "rulemeter.lyrdb")
flat

# RULE VALUES
values_path = File.join(ENV["PDK_ROOT"] || "/opt/pdk", "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
values = JSON.parse(File.read(values_path))["drc_rules"]
value = lambda do |key|
  number = values[key]
  raise "#{values_path}: no positive number for #{key}" unless number.is_a?(Numeric) && number > 0
  number.to_f
end
grid = lambda do |um|
  steps = um / dbu
  raise "#{um} um is off the layout's #{dbu} um grid" if (steps - steps.round).abs > 1e-6
  steps.round
end

# LAYERS
activ = input(1, 0)
psd = input(14, 0)
digisub = input(60, 0)
pwell = extent - input(46, 21) - input(31, 0) - (digisub - digisub.sized(-1.dbu))
nplus = (activ - (psd + input(7, 21))) & pwell
ties = activ & psd & pwell

# LATCH-UP (LU.b)
# Each tie edge grows into a stadium whose round ends are 256-point polygons inscribed in the circle,
# exactly as layout/rulemeter.py draws them, so that both decide the same points.
limit = grid.call(value.call("LU_b"))
points = 256
grown = RBA::Region.new
grown += ties.data
ties.data.edges.each do |edge|
  angle = Math.atan2(edge.dy, edge.dx)
  contour = []
  [[edge.p2, angle - Math::PI / 2], [edge.p1, angle + Math::PI / 2]].each do |centre, start|
    (0..points / 2).each do |step|
      turn = start + Math::PI * step / (points / 2)
      contour << RBA::Point.new((centre.x + limit * Math.cos(turn) + 0.5).floor,
                                (centre.y + limit * Math.sin(turn) + 0.5).floor)
    end
  end
  grown.insert(RBA::Polygon.new(contour))
end
lu_b = nplus - DRC::DRCLayer.new(self, grown)
lu_b.output("LU.b", "LU.b: N+Activ in PWell farther than #{limit.dbu} um from every pSD-PWell tie")
markers = lu_b.count

# WIDE-METAL SPACING
# The wide part's own edges are checked against the metal's edges. Edge checks have no shielding,
# so a wide line beside another wide line is found, which the kit's own two-layer check misses.
wide_rules = [["Metal1", [8, 0], "M1.e", "M1_e"], ["Metal1", [8, 0], "M1.f", "M1_f"]]
[[10, 0], [30, 0], [50, 0], [67, 0]].each_with_index do |layer, index|
  wide_rules << ["Metal#{index + 2}", layer, "M#{index + 2}.e", "Mn_e"]
  wide_rules << ["Metal#{index + 2}", layer, "M#{index + 2}.f", "Mn_f"]
end
wide_rules << ["TopMetal2", [134, 0], "TM2.bR", "TM2_bR"]

wide_rules.each do |name, layer, rule, key|
  space = grid.call(value.call(key))
  half = grid.call(value.call("#{key}_w") / 2)
  run = grid.call(value.call("#{key}_cr"))
  metal = input(*layer)
  base = rule == "TM2.bR" ? metal - input(27, 0) : metal
  wide = base.sized(-half.dbu, square_limit).sized(half.dbu, square_limit)
  close = (wide.edges & metal.edges).sep(metal.edges, space.dbu, projection, projection_limits((run + 1).dbu, nil))
  close.output(rule, "#{rule}: #{name} space below #{space.dbu} um beside a line wider than #{(2 * half).dbu} um " \
                     "over a run above #{run.dbu} um")
  markers += close.count
end

puts "markers = #{markers}"
