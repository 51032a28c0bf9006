# scripts/pinmetal.rb -- KLayout (Ruby: its layout API has no Tcl): the pin
# boxes of a merged GDS's top cell drawn as metal.  ORFS's def2stream.py
# writes a DEF's pins on the pin purpose only (the sky130hs layer map:
# met2.pin 69/16, met3.pin 70/16), while the abstract LEF of the same
# layout (OpenROAD write_abstract_lef) gives the pin boxes as metal: a block
# routed to such a pin (a canary bank in a domain, mk/bank.mk) then leaves
# a notch or a sliver where its wire meets the bank's own metal (KLayout
# m3.1, m2.2).  Each li1..met5 pin shape of the top cell is copied to the
# drawing layer of its metal (xx/16 -> xx/20); nothing else changes.
#   klayout -zz -rd gds=IN -rd top=CELL -rd out=OUT -r scripts/pinmetal.rb
%w(gds top out).each { |v| raise "pinmetal.rb: -rd #{v}=... is not given" unless eval("defined?($#{v})") && eval("$#{v}") }
ly = RBA::Layout.new
ly.read($gds)
top = ly.cell($top)
raise "pinmetal.rb: no cell #{$top} in #{$gds}" if top.nil?
n = 0
(67..72).each do |l|
  pi = ly.find_layer(l, 16)
  next if pi.nil?
  di = ly.layer(l, 20)
  top.shapes(pi).each do |s|
    next unless s.is_box? || s.is_polygon? || s.is_path?
    top.shapes(di).insert(s)
    n += 1
  end
end
opt = RBA::SaveLayoutOptions.new
opt.format = "GDS2"
ly.write($out, opt)
puts "pinmetal.rb: #{n} pin shapes of #{$top} drawn as metal in #{$out}"
