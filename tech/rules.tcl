# tech/rules.tcl -- every design-rule value the ICARY drawing code uses.
#
# Data only. Each key is the kit rule name (SkyWater SKY130 periodic table, as
# printed in the "why" strings of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
# and the categories of libs.tech/klayout/drc/sky130A_mr.drc).  Values are in
# microns (areas in um^2) exactly as the kit states them.  Kinds:
#   width      minimum width of a shape
#   spacing    minimum gap between two shapes
#   enclosure  minimum overlap of an outer layer past an inner one
#   extension  minimum extension of one layer past another (poly endcap, S/D)
#   size       exact size of a cut (not a minimum: never widened)
#   area       minimum area
# The relaxed-rule mode adds $relaxed_margin (um) to every width, spacing,
# enclosure and extension; areas grow to (sqrt(a)+margin)^2; sizes stay exact.
# Relaxed mode also demands two or more cuts on every node ($relaxed_min_cuts).

namespace eval ::icary::rules {
  variable grid 0.005              ;# manufacturing grid (x.1)
  variable relaxed_margin 0.020    ;# um added to each minimum in relaxed mode
  variable relaxed_min_cuts 2      ;# cuts per node in relaxed mode
  variable table {
    difftap.1  {kind width     value 0.150 layer diff        desc "diff/tap width"}
    difftap.2  {kind width     value 0.420 layer diff        desc "transistor width (diff under gate)"}
    difftap.3  {kind spacing   value 0.270 layer diff        desc "diff/tap spacing"}
    difftap.8  {kind enclosure value 0.180 layer nwell/pdiff desc "nwell enclosure of pdiff"}
    difftap.9  {kind spacing   value 0.340 layer ndiff/nwell desc "ndiff spacing to nwell"}
    difftap.10 {kind enclosure value 0.180 layer nwell/ntap  desc "nwell enclosure of ntap"}
    difftap.11 {kind spacing   value 0.130 layer ptap/nwell  desc "ptap spacing to nwell"}
    nsd.1      {kind width     value 0.380 layer nsdm        desc "nsdm width"}
    psd.1      {kind width     value 0.380 layer psdm        desc "psdm width"}
    nsd.2      {kind spacing   value 0.380 layer nsdm        desc "nsdm spacing (psd.2 alike)"}
    nsd.5a     {kind enclosure value 0.125 layer nsdm/tap    desc "implant enclosure of diff/tap (nsd.5a, psd.5a)"}
    nsd.10b    {kind area      value 0.07011 layer tap       desc "n/p tap implant area (psd.10b alike)"}
    poly.1a    {kind width     value 0.150 layer poly        desc "poly width (gate length)"}
    poly.2     {kind spacing   value 0.210 layer poly        desc "poly spacing"}
    poly.4     {kind spacing   value 0.075 layer poly/diff   desc "field poly spacing to diff"}
    poly.5     {kind spacing   value 0.055 layer poly/tap    desc "poly spacing to tap"}
    poly.7     {kind extension value 0.250 layer diff/gate   desc "diff extension past gate"}
    poly.8     {kind extension value 0.130 layer poly/gate   desc "poly endcap past diff"}
    licon.1    {kind size      value 0.170 layer licon       desc "licon size"}
    licon.2    {kind spacing   value 0.170 layer licon       desc "licon spacing"}
    licon.4    {kind spacing   value 0.090 layer licon/npc   desc "licon on diff spacing to npc"}
    licon.5a   {kind enclosure value 0.040 layer diff/licon  desc "diff enclosure of licon"}
    licon.5c   {kind enclosure value 0.060 layer diff/licon  desc "diff enclosure of licon, one direction"}
    licon.7    {kind enclosure value 0.120 layer tap/licon   desc "tap enclosure of licon, one direction"}
    licon.8    {kind enclosure value 0.050 layer poly/licon  desc "poly enclosure of licon"}
    licon.8a   {kind enclosure value 0.080 layer poly/licon  desc "poly enclosure of licon, one direction"}
    licon.9    {kind spacing   value 0.235 layer pc/pdiff    desc "poly licon spacing to pdiff (licon.9 + psdm.5a)"}
    licon.11   {kind spacing   value 0.055 layer licon/gate  desc "diff licon spacing to gate"}
    licon.14   {kind spacing   value 0.190 layer pc/diff     desc "poly licon spacing to diff"}
    licon.15   {kind enclosure value 0.100 layer npc/pc      desc "npc enclosure of a poly licon"}
    npc.1      {kind width     value 0.270 layer npc         desc "npc width"}
    li.1       {kind width     value 0.170 layer li          desc "li width"}
    li.3       {kind spacing   value 0.170 layer li          desc "li spacing"}
    li.5       {kind enclosure value 0.080 layer li/licon    desc "li enclosure of licon, one direction"}
    li.6       {kind area      value 0.0561 layer li         desc "li area"}
    ct.1       {kind size      value 0.170 layer mcon        desc "mcon size"}
    ct.2       {kind spacing   value 0.190 layer mcon        desc "mcon spacing"}
    ct.4       {kind enclosure value 0.000 layer li/mcon     desc "li enclosure of mcon"}
    m1.1       {kind width     value 0.140 layer met1        desc "met1 width"}
    m1.2       {kind spacing   value 0.140 layer met1        desc "met1 spacing"}
    m1.4       {kind enclosure value 0.030 layer met1/mcon   desc "met1 enclosure of mcon"}
    m1.5       {kind enclosure value 0.060 layer met1/mcon   desc "met1 enclosure of mcon, one direction"}
    m1.6       {kind area      value 0.083 layer met1        desc "met1 area"}
    via.1a     {kind size      value 0.150 layer via         desc "via size"}
    via.2      {kind spacing   value 0.170 layer via         desc "via spacing"}
    via.4a     {kind enclosure value 0.055 layer met1/via    desc "met1 enclosure of via"}
    via.5a     {kind enclosure value 0.085 layer met1/via    desc "met1 enclosure of via, one direction"}
    m2.1       {kind width     value 0.140 layer met2        desc "met2 width"}
    m2.2       {kind spacing   value 0.140 layer met2        desc "met2 spacing"}
    m2.4       {kind enclosure value 0.055 layer met2/via    desc "met2 enclosure of via"}
    m2.5       {kind enclosure value 0.085 layer met2/via    desc "met2 enclosure of via, one direction"}
    m2.6       {kind area      value 0.0676 layer met2       desc "met2 area"}
    via2.1a    {kind size      value 0.200 layer via2        desc "via2 size"}
    via2.2     {kind spacing   value 0.200 layer via2        desc "via2 spacing"}
    via2.4     {kind enclosure value 0.040 layer met2/via2   desc "met2 enclosure of via2"}
    via2.5     {kind enclosure value 0.085 layer met2/via2   desc "met2 enclosure of via2, one direction"}
    m3.1       {kind width     value 0.300 layer met3        desc "met3 width"}
    m3.2       {kind spacing   value 0.300 layer met3        desc "met3 spacing"}
    m3.4       {kind enclosure value 0.065 layer met3/via2   desc "met3 enclosure of via2"}
    m3.6       {kind area      value 0.240 layer met3        desc "met3 area"}
    nwell.1    {kind width     value 0.840 layer nwell       desc "nwell width"}
    nwell.2a   {kind spacing   value 1.270 layer nwell       desc "nwell spacing"}
    hvtp.4     {kind spacing   value 0.180 layer pfet/hvtp   desc "pfet spacing to hvtp"}
    hvtp.3     {kind enclosure value 0.180 layer hvtp/pfet   desc "hvtp enclosure of a pfet_01v8_hvt gate (Magic grows pfethvt by it)"}
    lvtn.3a    {kind spacing   value 0.180 layer lvtn/gate   desc "lvtn spacing to a gate outside it"}
    lvtn.3b    {kind spacing   value 0.235 layer lvtn/gate   desc "lvtn spacing to a gate outside it, in its source/drain direction"}
    lvtn.4b    {kind enclosure value 0.180 layer lvtn/gate   desc "lvtn enclosure of a _lvt gate (Magic grows nfetlvt by it)"}
    lvtn.9     {kind spacing   value 0.380 layer lvtn/hvtp   desc "lvtn spacing to hvtp"}
  }
}
