/* sky130_icary_sc_hsr__canarybank1__tt_100C_1v80 -- the nine-step canary bank sky130_icary_sc_hsr__canarybank1 as one cell (issue 23),
   for placing it in a routed block; not in the library's Liberty (the bank is a LEF CLASS BLOCK).
   Written by tcl/icary/banklib.tcl (make bank-lib) from bank/banks.tcl (state 1, steps 1..9:
   srdfxtpc1s1_1, srdfxtpc1b2_1, srdfxtpc1s2_1, srdfxtpc1s3_1, srdfxtpc1b5_1, srdfxtpc1s4_1, srdfxtpc1b7_1, srdfxtpc1b8_1, srdfxtpc1b9_1; core sky130_icary_sc_hsr__srdfxtp_1), the bank's LEF
   (area = SIZE 216.48 x 9.99 um; the pins and their directions), the core's definition (the ff
   group, pg pins, pin attributes and related power pins, as the library's sky130_icary_sc_hsr__srdfxtp_1; each Qk
   stores the bank's D) and one ngspice run on the bank's C-only Magic extraction (sky130_icary_sc_hsr__canarybank1.c.spice of
   the bank's GDS, mk/bank.mk: each capacitance once, no resistance); models: the MOSFET models of sky130A
   combined sky130.lib.spice, section tt, 100 C, KAPWR = VPWR = 1.8 V, VGND 0 V; inputs ideal ramps
   (slews 20-80 %, full swing in slew / 0.6), every Q loaded alike, all nine simulated together.
   The deck is the library's characteriser's (tcl/icary/char.tcl: seq deck head, _ffrun, _caprun, _bisect)
   written once per Q; reduced by its seqreduce (settling and sign checks) Q by Q.
   CLK->Q1..Q9 (rising_edge): per (CLK slew, Q load) of index_1 x index_2 (char/config.tcl bank: points of
   sky130_icary_sc_hsr__srdfxtp_1's grid) one transient: D rises, CLK rises (cell_rise, rise_transition), CLK
   falls, D falls, CLK rises (cell_fall, fall_transition); delays CLK 50 % to Q 50 %, transitions
   20-80 %.  Input capacitance: charge into the pin over one full edge / VDD, each input toggled
   alone from rest (CLK 0, D 0, SLEEP_B 1) and back at 0.1 ns slew, Q loads 10 fF; rise and fall, capacitance their mean.
   D setup / hold to CLK rising: bisection (7 halvings of [-0.8, 0.8] ns, edges at 0.1 ns slew, Q loads 10 fF) on the
   whole bank; a point passes when ALL nine Q cross 50 % VDD within 110 % of their own reference CLK->Q delay
   (a run at that slew and load) and end within 10 % of their rail; the smallest passing value is given (the
   least that all nine canaries capture with: the largest of their own figures, to one step).  As in the
   library, each search first runs the two points its bisection ends on for the committed file's answer
   and skips its loop when they pass and fail; the answer is the bisection's either way.
   Nothing is bounded rather than simulated: max_transition (1.5 ns) is the tables' last simulated slew, and each Q's
   max_capacitance the load where its transition reaches it (linear between the two simulated loads, the last 0.15 pF at most).
   Nothing is claimed beyond them.  Not given: internal power, leakage and minimum pulse widths (not
   characterised; the library's sky130_icary_sc_hsr__srdfxtp_1 has them for one flip-flop). */
library ("sky130_icary_sc_hsr__canarybank1__tt_100C_1v80") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.8;
  default_max_transition : 1.5;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  operating_conditions ("tt_100C_1v80") {
    process : 1;
    temperature : 100;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "tt_100C_1v80";
  voltage_map (KAPWR, 1.8);
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  lu_table_template ("del_1_5_5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  power_lut_template ("power_outputs_5_5") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  lu_table_template ("del_1_2_2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  /* sky130_icary_sc_hsr__canarybank1: nine-step canary bank, state 1; 216.480 x 9.990 um */
  cell ("sky130_icary_sc_hsr__canarybank1") {
    area : 2162.64;
    cell_footprint : "sky130_icary_sc_hsr__canarybank1";
    dont_use : true;
    retention_cell : "srdff";
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : backup_power;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.0603697;
      rise_capacitance : 0.0605394;
      fall_capacitance : 0.0602;
      max_transition : 1.5;
      clock : true;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0865872;
      rise_capacitance : 0.0866478;
      fall_capacitance : 0.0865267;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("scalar") {
          values ("-0.0625");
        }
        fall_constraint ("scalar") {
          values ("0.025");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("scalar") {
          values ("0.0875");
        }
        fall_constraint ("scalar") {
          values ("0.025");
        }
      }
    }
    pin ("SLEEP_B") {
      direction : input;
      capacitance : 0.0507652;
      rise_capacitance : 0.0508993;
      fall_capacitance : 0.0506312;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      always_on : true;
      retention_pin (save_restore, "1");
    }
    pin ("Q1") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.489378, 1.39988", \
            "0.598315, 1.50721");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.407983, 0.902109", \
            "0.518273, 1.0119");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0664761, 1.3583", \
            "0.0662004, 1.35706");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.057074, 0.63759", \
            "0.0570713, 0.637935");
        }
      }
    }
    pin ("Q2") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.501696, 1.40978", \
            "0.61098, 1.51818");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.418321, 0.906822", \
            "0.528267, 1.01641");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0784708, 1.37137", \
            "0.0781915, 1.37028");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0643636, 0.643578", \
            "0.0642035, 0.6439");
        }
      }
    }
    pin ("Q3") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.462573, 1.38263", \
            "0.572335, 1.49216");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.381471, 0.888902", \
            "0.49183, 0.999337");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0394638, 1.32946", \
            "0.0393405, 1.32919");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0384848, 0.623439", \
            "0.0385788, 0.624018");
        }
      }
    }
    pin ("Q4") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.468136, 1.38854", \
            "0.578826, 1.49988");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.383573, 0.89124", \
            "0.494097, 1.00124");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0392083, 1.32909", \
            "0.0391785, 1.32921");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0385962, 0.623162", \
            "0.0384091, 0.623277");
        }
      }
    }
    pin ("Q5") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.469629, 1.39025", \
            "0.578241, 1.49862");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.360485, 0.860628", \
            "0.469651, 0.969748");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0393569, 1.32905", \
            "0.0392167, 1.32882");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0345695, 0.623349", \
            "0.0345514, 0.622732");
        }
      }
    }
    pin ("Q6") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.487481, 1.40836", \
            "0.597379, 1.51811");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.386697, 0.89299", \
            "0.497162, 1.0035");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0399283, 1.32908", \
            "0.039788, 1.32912");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0408325, 0.623177", \
            "0.040909, 0.623857");
        }
      }
    }
    pin ("Q7") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.509279, 1.41524", \
            "0.619062, 1.52598");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.431669, 0.900369", \
            "0.542067, 1.01512");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.106991, 1.40269", \
            "0.106927, 1.40271");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0765751, 0.658274", \
            "0.0765928, 0.658152");
        }
      }
    }
    pin ("Q8") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.48216, 1.39424", \
            "0.591639, 1.50435");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.405873, 0.894582", \
            "0.515072, 1.00325");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.06106, 1.352", \
            "0.0610344, 1.35246");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.054666, 0.634217", \
            "0.0545269, 0.633787");
        }
      }
    }
    pin ("Q9") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.469831, 1.39026", \
            "0.57918, 1.49962");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.386073, 0.885523", \
            "0.495893, 0.995267");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0393653, 1.3291", \
            "0.039364, 1.329");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0408346, 0.623531", \
            "0.0409262, 0.623833");
        }
      }
    }
  }
}
