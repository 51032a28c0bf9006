/* sky130_icary_sc_hsr__canarybank1__ss_n40C_1v60 -- the nine-step canary bank sky130_icary_sc_hsr__canarybank1 as one cell (issue 23),
   for placing it in a routed block; not in the library's Liberty (the bank is a LEF CLASS BLOCK).
   Written by tcl/icary/banklib.tcl (make bank-lib) from bank/banks.tcl (state 1, steps 1..9:
   srdfxtpc1s1_1, srdfxtpc1b2_1, srdfxtpc1s2_1, srdfxtpc1s3_1, srdfxtpc1b5_1, srdfxtpc1s4_1, srdfxtpc1b7_1, srdfxtpc1b8_1, srdfxtpc1b9_1; core sky130_icary_sc_hsr__srdfxtp_1), the bank's LEF
   (area = SIZE 216.48 x 9.99 um; the pins and their directions), the core's definition (the ff
   group, pg pins, pin attributes and related power pins, as the library's sky130_icary_sc_hsr__srdfxtp_1; each Qk
   stores the bank's D) and one ngspice run on the bank's C-only Magic extraction (sky130_icary_sc_hsr__canarybank1.c.spice of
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
library ("sky130_icary_sc_hsr__canarybank1__ss_n40C_1v60") {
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
      capacitance : 0.0578099;
      rise_capacitance : 0.0579923;
      fall_capacitance : 0.0576276;
      max_transition : 1.5;
      clock : true;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0813909;
      rise_capacitance : 0.0816237;
      fall_capacitance : 0.0811581;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("scalar") {
          values ("-0.125");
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
      capacitance : 0.049055;
      rise_capacitance : 0.0489525;
      fall_capacitance : 0.0491575;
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
      max_capacitance : 0.0837073;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.851728, 2.69625", \
            "1.21966, 3.06302");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.717715, 1.29345", \
            "1.08044, 1.65543");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.111152, 2.60652", \
            "0.110651, 2.60653");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0782966, 0.6985", \
            "0.0778915, 0.698529");
        }
      }
    }
    pin ("Q2") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0822468;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.872038, 2.7149", \
            "1.24181, 3.08355");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.730985, 1.29827", \
            "1.09287, 1.65949");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.134861, 2.63145", \
            "0.134613, 2.63147");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0882672, 0.704627", \
            "0.0874874, 0.704679");
        }
      }
    }
    pin ("Q3") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0869467;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.805825, 2.65723", \
            "1.17629, 3.02724");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.68157, 1.27874", \
            "1.04426, 1.64142");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0591367, 2.55093", \
            "0.0591504, 2.55094");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0547236, 0.682801", \
            "0.0546385, 0.682757");
        }
      }
    }
    pin ("Q4") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.086983;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.815499, 2.66691", \
            "1.18822, 3.03921");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.685398, 1.28215", \
            "1.04743, 1.64338");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0586005, 2.55023", \
            "0.0586776, 2.55024");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0553803, 0.682723", \
            "0.0549743, 0.682573");
        }
      }
    }
    pin ("Q5") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0869839;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.819187, 2.671", \
            "1.18822, 3.03969");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.649851, 1.23766", \
            "1.01096, 1.59869");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0587653, 2.55015", \
            "0.0586866, 2.55019");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0508148, 0.682271", \
            "0.0507632, 0.68216");
        }
      }
    }
    pin ("Q6") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0868932;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.853136, 2.70479", \
            "1.22374, 3.07505");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.694045, 1.28945", \
            "1.05683, 1.65221");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0597119, 2.55086", \
            "0.0596097, 2.55087");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0613716, 0.683018", \
            "0.0613014, 0.682988");
        }
      }
    }
    pin ("Q7") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0786923;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.886398, 2.72885", \
            "1.25709, 3.09946");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.748436, 1.28224", \
            "1.11128, 1.65055");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.192763, 2.69214", \
            "0.192714, 2.69214");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.10594, 0.720537", \
            "0.105888, 0.720501");
        }
      }
    }
    pin ("Q8") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0843827;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.836345, 2.68099", \
            "1.20734, 3.05175");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.719051, 1.2828", \
            "1.0792, 1.64288");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.100221, 2.59483", \
            "0.100412, 2.59483");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0809411, 0.694528", \
            "0.0803706, 0.694393");
        }
      }
    }
    pin ("Q9") {
      direction : output;
      function : "(IQ)";
      power_down_function : "(!VPWR+VGND)";
      max_capacitance : 0.0868329;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.819242, 2.6704", \
            "1.1892, 3.04026");
        }
        cell_fall ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.693602, 1.27513", \
            "1.05551, 1.63726");
        }
        rise_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.059221, 2.55033", \
            "0.0592221, 2.55036");
        }
        fall_transition ("del_1_2_2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.15");
          values ("0.0643919, 0.682745", \
            "0.0644312, 0.682873");
        }
      }
    }
  }
}
