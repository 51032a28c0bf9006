# scripts/klayout_png.rb -- render a GDS cell to PNG with the kit layer colours.
# Ruby because KLayout's batch screenshot API (LayoutView, save_image) is only
# scriptable in Ruby or Python; everything else in ICARY is Tcl.
# Run: klayout -zz -rd gds=<abs.gds> -rd png=<abs.png> [-rd cell=NAME] [-rd size=1200] -r scripts/klayout_png.rb
#  or: klayout -zz -rd jobs=<file of "GDS PNG" lines> [-rd size=1200] -r scripts/klayout_png.rb
#      (many pictures in one KLayout process: its start-up, ~6 s, once)
size = ($size || "1200").to_i
lyp = File.join(ENV["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
def picture(gds, png, cell, size, lyp)
  view = RBA::LayoutView.new
  view.load_layout(gds, true)
  view.load_layer_props(lyp) if File.exist?(lyp)
  cv = view.cellview(0)
  if cell
    c = cv.layout.cell(cell)
    raise "klayout_png.rb: no cell #{cell} in #{gds}" unless c
    cv.cell = c
  end
  view.max_hier
  view.zoom_fit
  view.save_image(png + ".tmp.png", size, (size * 0.75).to_i)
  File.rename(png + ".tmp.png", png)
end
if $jobs
  File.readlines($jobs).each do |line|
    gds, png = line.split
    picture(gds, png, nil, size, lyp) if gds
  end
else
  raise "klayout_png.rb: -rd gds=... is required" unless $gds
  raise "klayout_png.rb: -rd png=... is required" unless $png
  picture($gds, $png, $cell, size, lyp)
end
