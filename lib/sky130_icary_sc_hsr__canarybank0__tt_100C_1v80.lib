/* sky130_icary_sc_hsr__canarybank0__tt_100C_1v80 -- the nine-step canary bank sky130_icary_sc_hsr__canarybank0 as one cell (issue 23),
   for placing it in a routed block; not in the library's Liberty (the bank is a LEF CLASS BLOCK).
   Written by tcl/icary/banklib.tcl (make bank-lib) from bank/banks.tcl (state 0, steps 1..9:
   srdfxtpc0s1_1, srdfxtpc0b2_1, srdfxtpc0s2_1, srdfxtpc0s3_1, srdfxtpc0b5_1, srdfxtpc0s4_1, srdfxtpc0b7_1, srdfxtpc0b8_1, srdfxtpc0b9_1; core sky130_icary_sc_hsr__srdfxtp_1), the bank's LEF
   (area = SIZE 216.48 x 9.99 um; the pins and their directions), the core's definition (the ff
   group, pg pins, pin attributes and related power pins, as the library's sky130_icary_sc_hsr__srdfxtp_1; each Qk
   stores the bank's D) and one ngspice run on the bank's C-only Magic extraction (sky130_icary_sc_hsr__canarybank0.c.spice of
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
library ("sky130_icary_sc_hsr__canarybank0__tt_100C_1v80") {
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
      capacitance : 0.0603997;
      rise_capacitance : 0.0604339;
      fall_capacitance : 0.0603656;
      max_transition : 1.5;
      clock : true;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0862506;
      rise_capacitance : 0.0865272;
      fall_capacitance : 0.0859739;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("scalar") {
          values ("-0.05");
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
      capacitance : 0.0507232;
      rise_capacitance : 0.0508176;
      fall_capacitance : 0.0506289;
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
          values ("0.478694, 1.38812", \
            "0.587639, 1.49544");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.409856, 0.904977", \
            "0.52013, 1.01484");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0651826, 1.35807", \
            "0.0649261, 1.35651");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0568051, 0.637504", \
            "0.056792, 0.638707");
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
          values ("0.486045, 1.39295", \
            "0.595296, 1.50117");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.421009, 0.911083", \
            "0.530936, 1.0207");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0766342, 1.37074", \
            "0.0764231, 1.36978");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0639854, 0.643608", \
            "0.0638552, 0.644239");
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
          values ("0.443844, 1.3611", \
            "0.553605, 1.47044");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.385447, 0.894468", \
            "0.49577, 1.00505");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0374085, 1.32888", \
            "0.0373088, 1.32868");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0385794, 0.623598", \
            "0.0385504, 0.623567");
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
          values ("0.441901, 1.35849", \
            "0.552491, 1.46941");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.389566, 0.899558", \
            "0.500065, 1.00962");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0363568, 1.32847", \
            "0.0364228, 1.32855");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0386247, 0.623203", \
            "0.0384271, 0.623071");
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
          values ("0.423455, 1.33981", \
            "0.53206, 1.44809");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.3895, 0.900365", \
            "0.498675, 1.00966");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0360009, 1.32855", \
            "0.0361424, 1.32835");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0389135, 0.623166", \
            "0.0387964, 0.623597");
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
          values ("0.421571, 1.33382", \
            "0.531439, 1.44342");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.402192, 0.915647", \
            "0.512685, 1.02629");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0329448, 1.32821", \
            "0.0329312, 1.32807");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0405188, 0.623989", \
            "0.0406058, 0.624083");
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
          values ("0.490771, 1.39617", \
            "0.600551, 1.50683");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.426404, 0.899714", \
            "0.5368, 1.01503");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.105783, 1.40276", \
            "0.105719, 1.40256");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.078613, 0.658309", \
            "0.0786177, 0.658272");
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
          values ("0.443237, 1.35187", \
            "0.552543, 1.46149");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.403393, 0.90009", \
            "0.51264, 1.00893");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0571827, 1.35143", \
            "0.0571768, 1.3518");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0537242, 0.634231", \
            "0.0535205, 0.634008");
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
          values ("0.413204, 1.32556", \
            "0.522517, 1.43488");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.387605, 0.898539", \
            "0.497481, 1.00842");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0330382, 1.32781", \
            "0.0331043, 1.32797");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0399861, 0.623437", \
            "0.0400996, 0.623606");
        }
      }
    }
  }
}
