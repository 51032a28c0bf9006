# scripts/row.rb -- assemble a row layout in KLayout from a placement file
# written by scripts/row.tcl.  Ruby because KLayout's layout-building API is
# Ruby or Python only; the flow merges GDS with KLayout too.
#   klayout -b -rd place=<file.place> -rd out=<file.gds> -r scripts/row.rb
# Placement lines: "top NAME", "height NM", "gds FILE" (read in order; a cell
# name already read is kept), "row N|MX cell ...", "label NET L/D TL/TD x1 y1 x2 y2" (nm).
# Cell width = its prBoundary (235/4, ours) or 236/0 (kit hs).
raise "row.rb: -rd place= is required" unless $place
raise "row.rb: -rd out= is required" unless $out
lines = File.readlines($place).map(&:strip).reject(&:empty?)
ly = RBA::Layout.new
ly.dbu = 0.001
top = nil; height = nil; rows = []; labels = []
lines.each do |l|
  w = l.split
  case w[0]
  when "top" then top = w[1]
  when "height" then height = w[1].to_i
  when "gds"
    # reading into the same layout merges cells by name; ours come first, so
    # a kit cell never replaces one of them (their names differ anyway)
    ly.read(w[1])
  when "row" then rows << [w[1], w[2..-1]]
  when "label" then labels << w[1..-1]
  else raise "row.rb: bad line '#{l}'"
  end
end
raise "row.rb: no top" unless top && height
tc = ly.create_cell(top)
bl = [ly.layer(235, 4), ly.layer(236, 0)]
y = 0
rows.each do |orient, cells|
  x = 0
  cells.each do |cn|
    c = ly.cell(cn) or raise "row.rb: no cell #{cn}"
    bb = nil
    bl.each { |li| c.shapes(li).each { |s| bb = s.bbox unless s.is_text? } if bb.nil? }
    raise "row.rb: #{cn} has no prBoundary (235/4 or 236/0)" unless bb
    if orient == "N"
      t = RBA::Trans.new(RBA::Trans::R0, x - bb.left, y - bb.bottom)
    else
      # mirror about the x axis, then lift so the cell spans y .. y+height
      t = RBA::Trans.new(RBA::Trans::M0, x - bb.left, y + height + bb.bottom)
    end
    tc.insert(RBA::CellInstArray.new(c.cell_index, t))
    x += bb.width
  end
  y += height
end
labels.each do |net, ld, td, x1, y1, x2, y2|
  l, d = ld.split("/").map(&:to_i)
  tl, tdd = td.split("/").map(&:to_i)
  box = RBA::Box.new(x1.to_i, y1.to_i, x2.to_i, y2.to_i)
  # drawing shape, pin shape (datatype 16) and the text: Magic reads the
  # text over a pin shape as a port
  tc.shapes(ly.layer(l, d)).insert(box)
  tc.shapes(ly.layer(l, 16)).insert(box)
  tc.shapes(ly.layer(tl, tdd)).insert(RBA::Text.new(net, RBA::Trans.new(box.center.x, box.center.y)))
end
# keep only the row and what it uses
keep = [tc.cell_index] + tc.called_cells
drop = []
ly.each_cell { |c| drop << c.cell_index unless keep.include?(c.cell_index) }
ly.delete_cells(drop)
ly.write($out)
