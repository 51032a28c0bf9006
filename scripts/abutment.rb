# scripts/abutment.rb -- the KLayout side of the abutment check (issue 41;
# scripts/abutment.tcl drives it, mk/abutment.mk has the targets).  Ruby:
# KLayout's layout API has no Tcl.  Lengths in files are nm (dbu 0.001 um).
#
#   klayout -b -r scripts/abutment.rb -rd mode=survey -rd kit=KIT.gds -rd ours=LIST \
#           -rd rules=RULES [-rd probes=PROBES.gds] -rd out=PROFILES
#     Edge profiles and the islands that cover them.  LIST: lines "CELL
#     GDS" (our cells).  RULES: "rule GROUP NAME A B NM": a kit rule of
#     rule group GROUP by which shapes of A and B closer than NM can make an
#     error (a layer L/D, or L/D&L/D... for the shapes of all of them, e.g.
#     diffusion under nsdm); "marker GROUP SPEC BASE": shapes that change
#     how a deck reads a cell's own layers (areaid.sc 81/4 over a gate for
#     Magic's devices), seen where the group sees BASE ("all": every zone
#     of every group); "alias PIN DRAWING": a pin layer seen as its drawing
#     layer.
#     Reach: all that our cells put on B near a side edge (every cell, both
#     edges; in the island's N row and mirrored about the shared VGND rail
#     as its MX row shows it), seen from across the edge and grown by NM (a
#     square: never short of the Euclidean reach), is where a kit shape on A
#     can meet one of ours by that rule.  Per group, the union over its
#     rules of A's reaches is A's zone on the kit side; the same with the
#     kit's cells gives the zones on our side.  A layer drawn on either
#     side that no rule, marker or alias reads goes to group "other", seen
#     in every zone.  prBoundary
#     (235/4, 236/0) and text-only layers give no shapes.  The profile of a
#     side edge in a group is its cell's merged shapes in the group's zones,
#     layer by layer, in edge coordinates (x inward from the edge, a right
#     edge mirrored; y from the cell's bottom): two edges with the same
#     profile in a group show the same shapes to any neighbour within the
#     reach of every rule of the group, so the group's rules give them the
#     same verdict.  Left and right edges are pooled (a cell mirrored shows
#     its left edge on its right).  An edge's whole profile is its profiles
#     in all groups.
#     Cover: every pair (kit class, our class) of every group must stand at
#     some junction of the rows.  Candidates are one kit edge of each whole
#     kit profile (its narrowest cell) beside one of our cells of each pair
#     of whole profiles (its narrowest), each covering, in every group, its
#     kit edge's class against both of our cell's edges' classes; the cover
#     takes the candidate with the most pairs still uncovered per um of
#     island, until none is left (greedy).
#     PROBES: extra kit-like cells (the one-shape proof), profiled, classed
#     and covered with the kit but not part of its reach; -rd only=A,B,...
#     keeps those kit cells only.
#   klayout -b -r scripts/abutment.rb -rd mode=rows -rd plan=PLAN -rd out=OUT.gds -rd place=OUT.place
#     Islands of two rows.  PLAN: "top NAME", "tap CELL", "gds FILE" (read in
#     order), "island OURCELL MIRROR KITCELL KITEDGE" (MIRROR 0 drawn, 1
#     mirrored left-right; KITEDGE L or R: the kit edge that faces our cell,
#     on both of its sides).  An island is the row "our tap | kit | ours |
#     kit | our tap" (N) over the same row mirrored about x (MX) below it,
#     sharing VGND; islands stand GAP apart (more than any rule's reach,
#     LU's 15 um included), at most ROW long a line.  OUT.place: "island ID
#     OURCELL MIRROR KITCELL KITEDGE X0 Y0 X1 Y1" and "inst ID ROW ROLE CELL
#     FLIP X0 X1 Y0 Y1" (ROLE tap, kit or ours; FLIP 1 = mirrored left-right).
#   klayout -b -r scripts/abutment.rb -rd mode=mutate -rd in=A.gds,B.gds -rd cell=A,B \
#           -rd name=NEWA,NEWB -rd layer=L/D -rd pull=NM -rd out=OUT.gds
#     Damaged copies NEWA, ... of cells A, ... (each from its GDS), in one
#     GDS: every L/D shape that reaches a side edge ends NM short of it (at
#     that edge).
#   klayout -b -r scripts/abutment.rb -rd mode=probe -rd kit=KIT.gds -rd cell=CELL \
#           -rd near=NAME1 -rd far=NAME2 -rd layer=L/D -rd box=X1,Y1,X2,Y2 -rd fbox=... -rd out=OUT.gds
#     Two copies of a kit cell, each with one shape more: NAME1 the box
#     (cell coordinates) on L/D near its left edge, NAME2 the fbox far
#     inside it.

GAP = 16_000
ROW = 400_000
H = 3_330

def need(v, what)
  raise "abutment.rb: -rd #{what}=... is required" if v.nil? || v.empty?
  v
end

def lname(ly, li)
  i = ly.get_info(li)
  "#{i.layer}/#{i.datatype}"
end

# prBoundary: 235/4 (ours) or 236/0 (kit hs)
def boundary(ly, c)
  [[235, 4], [236, 0]].each do |l, d|
    li = ly.find_layer(l, d)
    next if li.nil?
    c.shapes(li).each { |s| return s.bbox unless s.is_text? }
  end
  nil
end

def merged(c, li)
  RBA::Region.new(c.begin_shapes_rec(li)).merged
end

REACH = 3_000 # only shapes within 3 um of an edge can reach across it

# edge frame of side s: x inward from the edge (a right edge mirrored), y
# from the cell's bottom
def frame(bb, s)
  e = s == :L ? bb.left : bb.right
  s == :L ? RBA::Trans.new(RBA::Trans::R0, -e, -bb.bottom) : RBA::Trans.new(RBA::Trans::M90, e, -bb.bottom)
end

# the part of a cell within `reach` inward of side s (and everything beyond
# the edge), in cell coordinates
def strip(bb, s, reach)
  s == :L ? RBA::Box.new(bb.left - 20_000, bb.bottom - 10_000, bb.left + reach, bb.top + 10_000) :
            RBA::Box.new(bb.right - reach, bb.bottom - 10_000, bb.right + 20_000, bb.top + 10_000)
end

# a cell's merged shapes on a layer L/D near side s, in the edge frame
def raw(ly, c, bb, s, layer, reach, cache)
  key = [ly.object_id, c.cell_index, s, layer, reach]
  return cache[key] if cache.key?(key)
  l, d = layer.split("/").map(&:to_i)
  li = ly.find_layer(l, d)
  box = strip(bb, s, reach)
  r = li.nil? ? RBA::Region.new : (RBA::Region.new(c.begin_shapes_rec_overlapping(li, box)).merged & RBA::Region.new(box))
  cache[key] = r.transformed(frame(bb, s))
end

# a spec near side s, in the edge frame, within REACH of the edge: a layer,
# the shapes of several (A&B&...), or a layer's 3 um wide metal (L^huge:
# sized -1.5 um and back, as the deck finds it, from 3 um further in)
def near(ly, c, bb, s, spec, cache)
  key = [ly.object_id, c.cell_index, s, spec, :near]
  return cache[key] if cache.key?(key)
  clip = RBA::Region.new(RBA::Box.new(-20_000, -10_000, REACH, 10_000))
  r = if spec.end_with?("^huge")
        b = raw(ly, c, bb, s, spec.sub("^huge", ""), REACH + 3_000, cache)
        (b.sized(-1500).sized(1500) & b) & clip
      else
        spec.split("&").map { |part| raw(ly, c, bb, s, part, REACH, cache) }.reduce { |x, y| x & y }
      end
  cache[key] = r
end

# what a set of cells puts on spec near a side edge, seen from across the
# edge (x -> -x), in the N row and mirrored about the shared rail (y -> -y)
def envelope(cells, spec, cache)
  env = RBA::Region.new
  cells.each { |ly, c, bb| [:L, :R].each { |s| env.insert(near(ly, c, bb, s, spec, cache)) } }
  env = env.merged.transformed(RBA::Trans.new(RBA::Trans::M90, 0, 0))
  (env + env.transformed(RBA::Trans.new(RBA::Trans::M0, 0, 0))).merged
end

# zones of one side: group -> spec -> region, group -> spec -> rules
def zones(rules, markers, aliases, other, cache)
  env = {}
  z = Hash.new { |h, k| h[k] = {} }
  why = Hash.new { |h, k| h[k] = {} }
  rules.each do |g, name, a, b, nm|
    z[g]
    [[a, b], [b, a]].each do |l, partner|
      e = (env[partner] ||= envelope(other, partner, cache))
      next if e.is_empty?
      n = [nm, 1].max
      grown = e.sized(n, 5)
      z[g][l] = z[g][l].nil? ? grown : z[g][l] + grown
      (why[g][l] ||= []) << name unless (why[g][l] || []).include?(name)
    end
  end
  z.each_value { |zg| zg.each_key { |l| zg[l] = zg[l].merged } }
  markers.each do |g, l, base|
    if base == "all"
      all = RBA::Region.new
      z.each_value { |zg| zg.each_value { |r| all += r } }
      z[g][l] = all.merged
      why[g][l] = ["all"]
    elsif z[g][base]
      z[g][l] = z[g][base]
      why[g][l] = ["as:#{base}"]
    end
  end
  z.each do |g, zg|
    aliases.each { |pin, dr| if zg[dr] then zg[pin] = zg[dr]; why[g][pin] = ["as:#{dr}"] end }
  end
  [z, why]
end

def profile(ly, c, bb, s, zone, cache)
  parts = []
  zone.keys.sort.each do |spec|
    r = near(ly, c, bb, s, spec, cache) & zone[spec]
    next if r.is_empty?
    parts << spec + ":" + r.each.map(&:to_s).sort.join(";")
  end
  parts.join("|")
end

# class ids of a set of edges by profile key, numbered by first member
def classes(keys)
  first = {}
  keys.each { |edge, k| first[k] = edge if first[k].nil? || (edge <=> first[k]) < 0 }
  ids = {}
  first.keys.sort_by { |k| first[k] }.each_with_index { |k, i| ids[k] = i + 1 }
  keys.map { |edge, k| [edge, ids[k]] }.to_h
end

def survey
  kit = need($kit, "kit")
  rules = []
  markers = []
  aliases = []
  File.readlines(need($rules, "rules")).each do |l|
    w = l.split
    next if w.empty? || w[0].start_with?("#")
    case w[0]
    when "rule" then rules << [w[1], w[2], w[3], w[4], w[5].to_i]
    when "marker" then markers << [w[1], w[2], w[3]]
    when "alias" then aliases << [w[1], w[2]]
    else raise "abutment.rb: bad rules line '#{l.strip}'"
    end
  end
  cache = {}
  ours = []
  File.readlines(need($ours, "ours")).each do |l|
    name, gds = l.split
    next unless name
    ly = RBA::Layout.new
    ly.read(gds)
    c = ly.cell(name) or raise "abutment.rb: no cell #{name} in #{gds}"
    bb = boundary(ly, c) or raise "abutment.rb: #{name} has no prBoundary 235/4"
    ours << [name, ly, c, bb]
  end
  kl = RBA::Layout.new
  kl.read(kit)
  kits = []
  only = $only && !$only.empty? ? $only.split(",") : nil
  kl.each_cell { |c| kits << c if c.name.start_with?("sky130_fd_sc_hs__") && (only.nil? || only.include?(c.name)) }
  kits.sort_by!(&:name)
  raise "abutment.rb: no sky130_fd_sc_hs__ cell in #{kit}" if kits.empty?
  probes = []
  if $probes && !$probes.empty?
    have = {}
    kl.each_cell { |c| have[c.name] = 1 }
    kl.read($probes)
    kl.each_cell { |c| probes << c if !have[c.name] && c.name.start_with?("sky130_fd_sc_hs__") }
    probes.sort_by!(&:name)
    raise "abutment.rb: no new sky130_fd_sc_hs__ cell in #{$probes}" if probes.empty?
  end
  kbb = {}
  (kits + probes).each do |c|
    kbb[c.name] = boundary(kl, c) or raise "abutment.rb: kit cell #{c.name} has no prBoundary 236/0"
  end
  # layers drawn (not text) on either side that no group reads: group "other"
  read = {}
  rules.each { |_, _, a, b, _| (a.split("&") + b.split("&")).each { |l| read[l.sub("^huge", "")] = 1 } }
  markers.each { |_, l, _| l.split("&").each { |x| read[x] = 1 } }
  aliases.each { |p, _| read[p] = 1 }
  drawn = {}
  ours.each { |_, ly, c, _| ly.layer_indexes.each { |li| drawn[lname(ly, li)] = 1 unless merged(c, li).is_empty? } }
  kits.each { |c| kl.layer_indexes.each { |li| drawn[lname(kl, li)] = 1 unless c.shapes(li).each.all?(&:is_text?) } }
  unread = drawn.keys.sort - read.keys - ["235/4", "236/0"]
  unread.each { |l| markers << ["other", l, "all"] }
  z_kit, w_kit = zones(rules, markers, aliases, ours.map { |_, ly, c, bb| [ly, c, bb] }, cache)
  z_ours, w_ours = zones(rules, markers, aliases, kits.map { |c| [kl, c, kbb[c.name]] }, cache)
  groups = (z_kit.keys | z_ours.keys).sort
  # profiles and classes, group by group
  kedges = (kits + probes).flat_map { |c| [[c.name, "L"], [c.name, "R"]] }
  oedges = ours.flat_map { |n, _, _, _| [[n, "L"], [n, "R"]] }
  kcell = (kits + probes).map { |c| [c.name, c] }.to_h
  ocell = ours.map { |n, ly, c, bb| [n, [ly, c, bb]] }.to_h
  kcls = {}
  ocls = {}
  groups.each do |g|
    kcls[g] = classes(kedges.map { |n, s| [[n, s], profile(kl, kcell[n], kbb[n], s.to_sym, z_kit[g], cache)] })
    ocls[g] = classes(oedges.map { |n, s| ly, c, bb = ocell[n]; [[n, s], profile(ly, c, bb, s.to_sym, z_ours[g], cache)] })
  end
  kwhole = classes(kedges.map { |e| [e, groups.map { |g| kcls[g][e] }.join(",")] })
  owhole = classes(oedges.map { |e| [e, groups.map { |g| ocls[g][e] }.join(",")] })
  width = {}
  kbb.each { |n, b| width[n] = b.width }
  ours.each { |n, _, _, bb| width[n] = bb.width }
  real = {}
  kits.each { |c| real[c.name] = 1 }
  # the cover
  tapw = width.select { |n, _| n.include?("__tap") }.values.min || 480
  kc = {}
  kedges.each do |e|
    w = kwhole[e]
    kc[w] = e if kc[w].nil? || ([real[kc[w][0]] ? 0 : 1, width[kc[w][0]], kc[w]] <=> [real[e[0]] ? 0 : 1, width[e[0]], e]) > 0
  end
  oc = {}
  ours.each do |n, _, _, _|
    k = [owhole[[n, "L"]], owhole[[n, "R"]]]
    oc[k] = n if oc[k].nil? || ([width[oc[k]], oc[k]] <=> [width[n], n]) > 0
  end
  need_ = {}
  groups.each do |g|
    kedges.each { |e| oedges.each { |o| need_[[g, kcls[g][e], ocls[g][o]]] = 1 } }
  end
  cands = []
  kc.values.sort.each do |ke|
    oc.values.sort.each do |on|
      els = groups.flat_map { |g| ["L", "R"].map { |s| [g, kcls[g][ke], ocls[g][[on, s]]] } }.uniq
      cands << [ke, on, els, 2 * width[ke[0]] + width[on] + 2 * tapw]
    end
  end
  left = need_.dup
  chosen = []
  until left.empty?
    best = nil
    bestv = 0.0
    cands.each do |ke, on, els, cost|
      n = els.count { |x| left.key?(x) }
      next if n == 0
      v = n.to_f / cost
      if best.nil? || v > bestv
        best = [ke, on, els]
        bestv = v
      end
    end
    raise "abutment.rb: the cover is stuck with #{left.size} pairs left" if best.nil?
    chosen << best
    best[2].each { |x| left.delete(x) }
  end
  out = []
  out << "# abutment survey: kit #{kit}, #{kits.size} kit cells, #{probes.size} probe cells, #{ours.size} of ours"
  groups.each do |g|
    (z_kit[g].keys | z_ours[g].keys).sort.each do |n|
      zk = z_kit[g][n] ? z_kit[g][n].bbox.right : "-"
      zo = z_ours[g][n] ? z_ours[g][n].bbox.right : "-"
      out << "zone #{g} #{n} #{zk} #{(w_kit[g][n] || ['-']).join(',')} #{zo} #{(w_ours[g][n] || ['-']).join(',')}"
    end
  end
  unread.each { |l| out << "unread #{l}" }
  (kits + probes).each { |c| out << "kitcell #{c.name} #{width[c.name]} #{real[c.name] ? 'kit' : 'probe'}" }
  ours.each { |n, _, _, _| out << "ourcell #{n} #{width[n]}" }
  kedges.each { |e| out << "kitedge #{e[0]} #{e[1]} #{format('K%03d', kwhole[e])} " + groups.map { |g| "#{g}=#{kcls[g][e]}" }.join(" ") }
  oedges.each { |e| out << "ouredge #{e[0]} #{e[1]} #{format('O%02d', owhole[e])} " + groups.map { |g| "#{g}=#{ocls[g][e]}" }.join(" ") }
  chosen.each { |ke, on, _| out << "island #{ke[0]} #{ke[1]} #{on}" }
  # metal that reaches an edge: its tallest piece there (a 3 um square of
  # merged metal across an edge needs metal 3 um tall on both sides)
  ["68/20", "69/20", "70/20"].each do |m|
    t = [[], []]
    [[ours.map { |_, ly, c, bb| [ly, c, bb] }, 0], [kits.map { |c| [kl, c, kbb[c.name]] }, 1]].each do |cells, i|
      cells.each do |ly, c, bb|
        [:L, :R].each do |sd|
          (near(ly, c, bb, sd, m, cache) & RBA::Region.new(RBA::Box.new(-1, -10_000, 1, 10_000))).each { |p| t[i] << p.bbox.height }
        end
      end
    end
    out << "tall #{m} #{t[0].max || 0} #{t[1].max || 0}"
  end
  out << "cover #{need_.size} #{chosen.size}"
  File.write(need($out, "out") + ".tmp", out.join("\n") + "\n")
  File.rename($out + ".tmp", $out)
end

def place_cell(top, ly, cn, flip, row, x, y, bbs)
  c = ly.cell(cn) or raise "abutment.rb: no cell #{cn}"
  bb = (bbs[cn] ||= boundary(ly, c)) or raise "abutment.rb: #{cn} has no prBoundary"
  t = if row == "N"
        flip ? RBA::Trans.new(RBA::Trans::M90, x + bb.right, y - bb.bottom) : RBA::Trans.new(RBA::Trans::R0, x - bb.left, y - bb.bottom)
      else
        # mirrored about x, then lifted so that the cell spans y .. y+H
        flip ? RBA::Trans.new(RBA::Trans::R180, x + bb.right, y + H + bb.bottom) : RBA::Trans.new(RBA::Trans::M0, x - bb.left, y + H + bb.bottom)
      end
  top.insert(RBA::CellInstArray.new(c.cell_index, t))
  bb.width
end

def rows
  ly = RBA::Layout.new
  ly.dbu = 0.001
  top = nil
  tap = nil
  islands = []
  File.readlines(need($plan, "plan")).each do |l|
    w = l.split
    next if w.empty?
    case w[0]
    when "top" then top = w[1]
    when "tap" then tap = w[1]
    when "gds" then ly.read(w[1])
    when "island" then islands << [w[1], w[2].to_i == 1, w[3], w[4]]
    else raise "abutment.rb: bad plan line '#{l.strip}'"
    end
  end
  raise "abutment.rb: plan without top or tap" unless top && tap
  raise "abutment.rb: plan without islands" if islands.empty?
  tc = ly.create_cell(top)
  bbs = {}
  place = ["top #{top}"]
  ly.start_changes
  x = 0
  y = 0
  islands.each_with_index do |(ours, mirror, kit, edge), i|
    # the kit cell left of ours shows its right side: mirrored iff its
    # edge under test is its left; the one right of ours the other way
    unit = [[tap, false, "tap"], [kit, edge == "L", "kit"], [ours, mirror, "ours"], [kit, edge == "R", "kit"], [tap, false, "tap"]]
    w = unit.sum { |cn, _, _| (bbs[cn] ||= boundary(ly, ly.cell(cn) || raise("abutment.rb: no cell #{cn}"))).width }
    if x > 0 && x + w > ROW
      x = 0
      y += 2 * H + GAP
    end
    id = i + 1
    place << "island #{id} #{ours} #{mirror ? 1 : 0} #{kit} #{edge} #{x} #{y} #{x + w} #{y + 2 * H}"
    [["MX", y], ["N", y + H]].each do |row, yy|
      xx = x
      unit.each do |cn, flip, role|
        wd = place_cell(tc, ly, cn, flip, row, xx, yy, bbs)
        place << "inst #{id} #{row} #{role} #{cn} #{flip ? 1 : 0} #{xx} #{xx + wd} #{yy} #{yy + H}"
        xx += wd
      end
    end
    x += w + GAP
  end
  ly.end_changes
  keep = [tc.cell_index] + tc.called_cells
  drop = []
  ly.each_cell { |c| drop << c.cell_index unless keep.include?(c.cell_index) }
  ly.delete_cells(drop)
  out = need($out, "out")
  ly.write(out + ".tmp.gds")
  File.rename(out + ".tmp.gds", out)
  File.write(need($place, "place"), place.join("\n") + "\n")
end

def layer_of(ly, spec)
  l, d = spec.split("/").map(&:to_i)
  ly.layer(l, d)
end

def mutate
  pull = need($pull, "pull").to_i
  ins = need($in, "in").split(",")
  cells = need($cell, "cell").split(",")
  names = need($name, "name").split(",")
  raise "abutment.rb: mutate needs as many in=, cell= and name= entries" unless ins.size == cells.size && names.size == cells.size
  out = RBA::Layout.new
  out.dbu = 0.001
  ins.zip(cells, names).each do |gds, cn, nn|
    ly = RBA::Layout.new
    ly.read(gds)
    c = ly.cell(cn) or raise "abutment.rb: no cell #{cn} in #{gds}"
    bb = boundary(ly, c) or raise "abutment.rb: #{cn} has no prBoundary"
    li = layer_of(ly, need($layer, "layer"))
    n = 0
    c.shapes(li).each do |s|
      next if s.is_text?
      b = s.bbox
      next unless b.left <= bb.left || b.right >= bb.right
      raise "abutment.rb: #{$layer} shape #{b} of #{cn} is not a box" unless s.is_box?
      l = b.left <= bb.left ? bb.left + pull : b.left
      r = b.right >= bb.right ? bb.right - pull : b.right
      s.box = RBA::Box.new(l, b.bottom, r, b.top)
      n += 1
    end
    raise "abutment.rb: no #{$layer} shape of #{cn} reaches a side edge" if n == 0
    raise "abutment.rb: #{cn} has subcells" unless c.child_cells == 0
    nc = out.create_cell(nn)
    nc.copy_tree(c)
  end
  out.write(need($out, "out"))
end

def probe
  ly = RBA::Layout.new
  ly.read(need($kit, "kit"))
  c = ly.cell(need($cell, "cell")) or raise "abutment.rb: no cell #{$cell} in #{$kit}"
  li = layer_of(ly, need($layer, "layer"))
  out = RBA::Layout.new
  out.dbu = ly.dbu
  [[need($near, "near"), need($box, "box")], [need($far, "far"), need($fbox, "fbox")]].each do |name, bs|
    nc = out.create_cell(name)
    nc.copy_tree(c)
    x1, y1, x2, y2 = bs.split(",").map(&:to_i)
    nc.shapes(out.layer(ly.get_info(li))).insert(RBA::Box.new(x1, y1, x2, y2))
  end
  # copy_tree brings the cell's own subcells (none in the hs cells) along
  out.write(need($out, "out"))
end

case $mode
when "survey" then survey
when "rows" then rows
when "mutate" then mutate
when "probe" then probe
else raise "abutment.rb: -rd mode=survey|rows|mutate|probe is required"
end
