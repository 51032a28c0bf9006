/* sky130_icary_sc_hsr__canarybank0__ff_n40C_1v95 -- the nine-step canary bank sky130_icary_sc_hsr__canarybank0 as one cell (issue 23),
   for placing it in a routed block; not in the library's Liberty (the bank is a LEF CLASS BLOCK).
   Written by tcl/icary/banklib.tcl (make bank-lib) from bank/banks.tcl (state 0, steps 1..9:
   srdfxtpc0s1_1, srdfxtpc0b2_1, srdfxtpc0s2_1, srdfxtpc0s3_1, srdfxtpc0b5_1, srdfxtpc0s4_1, srdfxtpc0b7_1, srdfxtpc0b8_1, srdfxtpc0b9_1; core sky130_icary_sc_hsr__srdfxtp_1), the bank's LEF
   (area = SIZE 216.48 x 9.99 um; the pins and their directions), the core's definition (the ff
   group, pg pins, pin attributes and related power pins, as the library's sky130_icary_sc_hsr__srdfxtp_1; each Qk
   stores the bank's D) and one ngspice run on the bank's C-only Magic extraction (sky130_icary_sc_hsr__canarybank0.c.spice of
   the bank's GDS, mk/bank.mk: each capacitance once, no resistance); models: the MOSFET models of sky130A
   combined sky130.lib.spice, section ff, -40 C, KAPWR = VPWR = 1.95 V, VGND 0 V; inputs ideal ramps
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
library ("sky130_icary_sc_hsr__canarybank0__ff_n40C_1v95") {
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
  nom_temperature : -40;
  nom_voltage : 1.95;
  default_max_transition : 1.5;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  operating_conditions ("ff_n40C_1v95") {
    process : 1;
    temperature : -40;
    voltage : 1.95;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "ff_n40C_1v95";
  voltage_map (KAPWR, 1.95);
  voltage_map (VPWR, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.95);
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
  /* sky130_icary_sc_hsr__canarybank0: nine-step canary bank, state 0; 216.480 x 9.990 um */
  cell ("sky130_icary_sc_hsr__canarybank0") {
    area : 2162.64;
    cell_footprint : "sky130_icary_sc_hsr__canarybank0";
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
      capacitance : 0.0600474;
      rise_capacitance : 0.0601318;
      fall_capacitance : 0.0599631;
      max_transition : 1.5;
      clock : true;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0857921;
      rise_capacitance : 0.0857882;
      fall_capacitance : 0.0857959;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("scalar") {
          values ("-0.0375");
        }
        fall_constraint ("scalar") {
          values ("0.0375");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("scalar") {
          values ("0.075");
        }
        fall_constraint ("scalar") {
          values ("0.0125");
        }
      }
    }
    pin ("SLEEP_B") {
      direction : input;
      capacitance : 0.0503839;
      rise_capacitance : 0.0503983;
      fall_capacitance : 0.0503696;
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
          values ("0.344805, 1.22152", \
            "0.346442, 1.22062");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.296224, 0.62065", \
            "0.298395, 0.621883");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0538403, 1.29339", \
            "0.0536218, 1.29094");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0408928, 0.406183", \
            "0.0409281, 0.406889");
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
          values ("0.351805, 1.22751", \
            "0.353801, 1.22702");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.30376, 0.624419", \
            "0.305983, 0.625849");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.065401, 1.30575", \
            "0.0651114, 1.30344");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0456126, 0.409947", \
            "0.0455806, 0.410346");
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
          values ("0.316884, 1.19773", \
            "0.319203, 1.19979");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.277957, 0.613464", \
            "0.280415, 0.61579");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0284395, 1.26578", \
            "0.0283339, 1.26553");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0283427, 0.397427", \
            "0.0282389, 0.397629");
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
          values ("0.315715, 1.19628", \
            "0.31891, 1.1996");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.280706, 0.616863", \
            "0.283676, 0.619261");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0276679, 1.26541", \
            "0.0277073, 1.26546");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0282713, 0.397166", \
            "0.0282911, 0.397323");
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
          values ("0.301809, 1.18228", \
            "0.303033, 1.18343");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.280825, 0.617591", \
            "0.282143, 0.618813");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0275284, 1.26547", \
            "0.0275189, 1.26507");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0284656, 0.397153", \
            "0.0285547, 0.397585");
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
          values ("0.303707, 1.18261", \
            "0.306146, 1.18494");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.289156, 0.627968", \
            "0.291702, 0.630689");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0256605, 1.26547", \
            "0.0255542, 1.26508");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.030098, 0.397539", \
            "0.0300745, 0.397641");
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
          values ("0.360277, 1.23648", \
            "0.362661, 1.23888");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.307112, 0.615589", \
            "0.309648, 0.621122");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0941573, 1.33605", \
            "0.0940862, 1.33573");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0548738, 0.419329", \
            "0.0547984, 0.419364");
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
          values ("0.320642, 1.19724", \
            "0.322628, 1.19953");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.290967, 0.616898", \
            "0.292707, 0.617823");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0474809, 1.28723", \
            "0.0474873, 1.2874");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0388883, 0.404141", \
            "0.0388896, 0.40418");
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
          values ("0.298183, 1.17694", \
            "0.30003, 1.17914");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.27906, 0.616158", \
            "0.280982, 0.617805");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0256575, 1.26503", \
            "0.0256651, 1.26487");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0296405, 0.397347", \
            "0.0295844, 0.397649");
        }
      }
    }
  }
}
