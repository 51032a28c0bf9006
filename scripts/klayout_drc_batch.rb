# scripts/klayout_drc_batch.rb -- run the kit's KLayout DRC deck, as it is,
# on several layouts in one KLayout process (::icary::tools::klayout_drc:
# KLayout's start-up, about 6 s, once for all of them).  Ruby: KLayout has
# no Tcl.  For each line "GDS REPORT TOP" of $jobs (TOP "-": the deck's
# choice) it sets the deck's variables $input, $report and $top_cell and
# runs the deck text in a new DRC engine as `klayout -r deck.drc` does
# (generator, _start, instance_eval, _finish: the same report, byte for
# byte, tests/tools.test).  $feol, $beol, $offgrid and $thr come from the
# command line (-rd) and hold for every layout.
deck = $deck
text = File.read(deck)
File.readlines($jobs).each do |line|
  gds, rep, top = line.split
  next unless gds
  $input = gds
  $report = rep
  $top_cell = (top == "-" ? nil : top)
  eng = DRC::DRCEngine::new
  eng._generator = "drc: script='#{deck}'"
  eng._start("DRC: " + deck)
  begin
    eng.instance_eval(text, deck)
  ensure
    eng._finish
  end
  puts "ICARY-BATCH done #{gds}"
end
