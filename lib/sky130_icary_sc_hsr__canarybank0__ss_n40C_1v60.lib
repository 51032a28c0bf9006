/* sky130_icary_sc_hsr__canarybank0__ss_n40C_1v60 -- the nine-step canary bank sky130_icary_sc_hsr__canarybank0 as one cell (issue 23),
   for placing it in a routed block; not in the library's Liberty (the bank is a LEF CLASS BLOCK).
   Written by tcl/icary/banklib.tcl (make bank-lib) from bank/banks.tcl (state 0, steps 1..9:
   srdfxtpc0s1_1, srdfxtpc0b2_1, srdfxtpc0s2_1, srdfxtpc0s3_1, srdfxtpc0b5_1, srdfxtpc0s4_1, srdfxtpc0b7_1, srdfxtpc0b8_1, srdfxtpc0b9_1; core sky130_icary_sc_hsr__srdfxtp_1), the bank's LEF
   (area = SIZE 216.48 x 9.99 um; the pins and their directions), the core's definition (the ff
   group, pg pins, pin attributes and related power pins, as the library's sky130_icary_sc_hsr__srdfxtp_1; each Qk
   stores the bank's D) and one ngspice run on the bank's C-only Magic extraction (sky130_icary_sc_hsr__canarybank0.c.spice of
   the bank's GDS, mk/bank.mk: each capacitance once, no resistance); models: the MOSFET models of sky130A
   combined sky130.lib.spice, section ss, -40 C, KAPWR = VPWR = 1.6 V, VGND 0 V; inputs ideal ramps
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
library ("sky130_icary_sc_hsr__canarybank0__ss_n40C_1v60") {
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
  nom_voltage : 1.6;
  default_max_transition : 1.5;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  operating_conditions ("ss_n40C_1v60") {
    process : 1;
    temperature : -40;
    voltage : 1.6;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "ss_n40C_1v60";
  voltage_map (KAPWR, 1.6);
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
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
      capacitance : 0.0577554;
      rise_capacitance : 0.0579936;
      fall_capacitance : 0.0575172;
      max_transition : 1.5;
      clock : true;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0813963;
      rise_capacitance : 0.0815938;
      fall_capacitance : 0.0811988;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("scalar") {
          values ("-0.1125");
        }
        fall_constraint ("scalar") {
          values ("0.0375");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("scalar") {
          values ("0.1625");
        }
        fall_constraint ("scalar") {
          values ("0.0375");
        }
      }
    }
    pin ("SLEEP_B") {
      direction : input;
      capacitance : 0.0490569;
      rise_capacitance : 0.0489534;
      fall_capacitance : 0.0491604;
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
      max_capacitance : 0.0837702;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.828249, 2.67168", \
            "1.19625, 3.03822");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.720897, 1.29964", \
            "1.08357, 1.66118");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.109436, 2.606", \
            "0.108668, 2.606");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0769795, 0.698623", \
            "0.0765305, 0.698687");
        }
      }
    }
    pin ("Q2") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0823301;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.838147, 2.67999", \
            "1.20781, 3.04816");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.735269, 1.30709", \
            "1.09711, 1.66787");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.132769, 2.63064", \
            "0.132119, 2.63072");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0857412, 0.704653", \
            "0.0849063, 0.704796");
        }
      }
    }
    pin ("Q3") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0870575;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.76417, 2.61276", \
            "1.13465, 2.98257");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.688712, 1.2899", \
            "1.05139, 1.6522");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0560606, 2.54998", \
            "0.0559762, 2.55006");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0535645, 0.683484", \
            "0.0534235, 0.683379");
        }
      }
    }
    pin ("Q4") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0871296;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.757641, 2.60565", \
            "1.13005, 2.97748");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.695915, 1.29844", \
            "1.05793, 1.65918");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0543935, 2.54907", \
            "0.0544526, 2.54909");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0535926, 0.683443", \
            "0.0532318, 0.683397");
        }
      }
    }
    pin ("Q5") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0871423;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.728563, 2.57645", \
            "1.0976, 2.94486");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.696764, 1.30072", \
            "1.05787, 1.6614");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0540928, 2.54892", \
            "0.0541384, 2.54895");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0538818, 0.683504", \
            "0.0538187, 0.683497");
        }
      }
    }
    pin ("Q6") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0871075;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.730023, 2.57591", \
            "1.10064, 2.94579");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.722154, 1.33059", \
            "1.0849, 1.69297");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.05159, 2.54851", \
            "0.0515007, 2.54854");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0561269, 0.68343", \
            "0.0560601, 0.683273");
        }
      }
    }
    pin ("Q7") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0787298;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.847519, 2.68929", \
            "1.21819, 3.05986");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.732315, 1.28029", \
            "1.09514, 1.6485");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.192117, 2.6915", \
            "0.192017, 2.69162");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.105151, 0.72088", \
            "0.105161, 0.720801");
        }
      }
    }
    pin ("Q8") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0845209;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.762595, 2.60545", \
            "1.13319, 2.9756");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.709845, 1.2916", \
            "1.07015, 1.6511");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0968453, 2.59344", \
            "0.096942, 2.59343");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0720283, 0.695125", \
            "0.0715654, 0.695032");
        }
      }
    }
    pin ("Q9") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0871245;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.714985, 2.56046", \
            "1.08493, 2.93008");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.693367, 1.29649", \
            "1.05528, 1.65813");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0518459, 2.54799", \
            "0.0518333, 2.54804");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0560572, 0.683907", \
            "0.0560996, 0.683868");
        }
      }
    }
  }
}
