/* sky130_icary_sc_hsr__ss_100C_1v60 -- ICARY retention/standby cells for SKY130 hs rows (3.33 um, site unit).
   Characterised by tcl/icary/char.tcl (scripts/char.tcl) with ngspice from Magic RC-extracted
   netlists; models: sky130A combined sky130.lib.spice section ss, 100 C, VDD 1.60 V.
   Internal energy = KAPWR energy per input edge minus C_load*VDD^2/2 on each output edge (kit convention).
   Leakage = KAPWR current x VDD at DC, gmin 1e-15; headers: off state with the virtual VPWR at 0 V.
   Logic is supplied from KAPWR (backup_power); VPWR (primary_power) passes through. */
library ("sky130_icary_sc_hsr__ss_100C_1v60") {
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
  nom_voltage : 1.6;
  default_max_transition : 1.5;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "ss_100C_1v60";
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
  /* well tap: nwell to KAPWR, substrate to VGND; 0.480 x 3.330 um */
  cell ("sky130_icary_sc_hsr__tapkapwrvgnd_1") {
    area : 1.5984;
    cell_footprint : "sky130_icary_sc_hsr__tapkapwrvgnd";
    dont_use : true;
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : primary_power;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
    }
  }
  /* always-on buffer on KAPWR; 3.360 x 3.330 um */
  cell ("sky130_icary_sc_hsr__bufkapwr_2") {
    area : 11.1888;
    cell_footprint : "sky130_icary_sc_hsr__bufkapwr";
    cell_leakage_power : 0.0121481;
    always_on : "true";
    leakage_power () {
      value : 0.00996821;
      when : "!A";
    }
    leakage_power () {
      value : 0.0143281;
      when : "A";
    }
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : backup_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0030949;
      rise_capacitance : 0.00309512;
      fall_capacitance : 0.00309468;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      power_down_function : "(!KAPWR+VGND)";
      max_capacitance : 0.35;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0820745, 0.134043, 0.27979, 0.663383, 1.76605", \
            "0.0943501, 0.146203, 0.292101, 0.676051, 1.77885", \
            "0.138639, 0.190084, 0.336298, 0.720844, 1.82388", \
            "0.224348, 0.279363, 0.426406, 0.811233, 1.91458", \
            "0.335945, 0.403796, 0.552317, 0.937547, 2.04132");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.115016, 0.150921, 0.226087, 0.406245, 0.920315", \
            "0.128487, 0.164374, 0.239607, 0.419975, 0.934531", \
            "0.181812, 0.217532, 0.292906, 0.473637, 0.988566", \
            "0.33545, 0.375566, 0.453714, 0.634895, 1.15039", \
            "0.616172, 0.67387, 0.764903, 0.950472, 1.46705");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0274318, 0.0900436, 0.294549, 0.842452, 2.41759", \
            "0.0274481, 0.0900511, 0.29455, 0.842439, 2.4176", \
            "0.028165, 0.0902228, 0.294552, 0.842449, 2.4176", \
            "0.0356539, 0.0940914, 0.295646, 0.842455, 2.4176", \
            "0.0560526, 0.107077, 0.298614, 0.844369, 2.41814");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0241657, 0.0532587, 0.138566, 0.375735, 1.06965", \
            "0.0241507, 0.0532643, 0.138563, 0.37574, 1.06965", \
            "0.0242211, 0.0533688, 0.138579, 0.375744, 1.06965", \
            "0.0320313, 0.0593314, 0.141306, 0.376039, 1.06965", \
            "0.0556083, 0.084421, 0.158201, 0.382882, 1.07144");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0104535, 0.0234205, 0.0622123, 0.164598, 0.458306", \
            "0.0102945, 0.023224, 0.0620629, 0.164456, 0.458237", \
            "0.00988909, 0.0226318, 0.0615606, 0.164138, 0.458042", \
            "0.00964299, 0.0221925, 0.061099, 0.16387, 0.458178", \
            "0.0101021, 0.0224534, 0.061231, 0.164046, 0.458734");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.015995, 0.00466112, -0.0333368, -0.135589, -0.429993", \
            "0.015779, 0.00444208, -0.0335464, -0.135827, -0.43016", \
            "0.0154955, 0.00404512, -0.0338835, -0.136089, -0.430342", \
            "0.0152998, 0.0036496, -0.0341859, -0.13627, -0.430404", \
            "0.015811, 0.00388656, -0.0340275, -0.13601, -0.430144");
        }
      }
    }
  }
  /* always-on buffer on KAPWR; 4.800 x 3.330 um */
  cell ("sky130_icary_sc_hsr__bufkapwr_4") {
    area : 15.984;
    cell_footprint : "sky130_icary_sc_hsr__bufkapwr";
    cell_leakage_power : 0.0201925;
    always_on : "true";
    leakage_power () {
      value : 0.0167346;
      when : "!A";
    }
    leakage_power () {
      value : 0.0236504;
      when : "A";
    }
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : backup_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00563111;
      rise_capacitance : 0.00563065;
      fall_capacitance : 0.00563157;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      power_down_function : "(!KAPWR+VGND)";
      max_capacitance : 0.7;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0795266, 0.135092, 0.284519, 0.677747, 1.80793", \
            "0.0916464, 0.147064, 0.296669, 0.690185, 1.82062", \
            "0.134953, 0.189935, 0.339976, 0.734126, 1.86479", \
            "0.21609, 0.274411, 0.425357, 0.819811, 1.95076", \
            "0.319932, 0.390508, 0.542561, 0.937487, 2.06888");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.109413, 0.146664, 0.223025, 0.407853, 0.934628", \
            "0.122834, 0.160067, 0.236498, 0.421374, 0.948724", \
            "0.17626, 0.213306, 0.289902, 0.475198, 1.00301", \
            "0.326373, 0.367882, 0.447339, 0.633114, 1.16168", \
            "0.598537, 0.657178, 0.74786, 0.937404, 1.46727");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.027276, 0.0938865, 0.304289, 0.867756, 2.4878", \
            "0.0272381, 0.0938929, 0.304286, 0.86777, 2.4878", \
            "0.0281406, 0.09407, 0.30429, 0.867758, 2.4878", \
            "0.0353669, 0.0977715, 0.305458, 0.867787, 2.4878", \
            "0.0556824, 0.109737, 0.308265, 0.869764, 2.48837");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0239397, 0.0547743, 0.144075, 0.390905, 1.1106", \
            "0.0239117, 0.0547781, 0.144072, 0.390903, 1.1106", \
            "0.0239524, 0.0548701, 0.144082, 0.390883, 1.1106", \
            "0.0323075, 0.0609847, 0.146974, 0.391207, 1.1106", \
            "0.0562498, 0.0852243, 0.162377, 0.397629, 1.11251");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0195344, 0.0462496, 0.123731, 0.328363, 0.915232", \
            "0.0192149, 0.0458358, 0.123429, 0.328075, 0.91512", \
            "0.0184518, 0.0446558, 0.122485, 0.327525, 0.914848", \
            "0.0180454, 0.0438355, 0.121645, 0.327139, 0.915456", \
            "0.019049, 0.0444187, 0.121986, 0.327602, 0.916896");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0306858, 0.00750448, -0.0685634, -0.273055, -0.861857", \
            "0.030299, 0.0070992, -0.0689387, -0.273513, -0.86217", \
            "0.029769, 0.00631648, -0.0695635, -0.273979, -0.862434", \
            "0.0294454, 0.00556016, -0.0701162, -0.274305, -0.862491", \
            "0.0305504, 0.00607488, -0.06974, -0.273724, -0.861986");
        }
      }
    }
  }
  /* always-on buffer on KAPWR; 7.200 x 3.330 um */
  cell ("sky130_icary_sc_hsr__bufkapwr_8") {
    area : 23.976;
    cell_footprint : "sky130_icary_sc_hsr__bufkapwr";
    cell_leakage_power : 0.040392;
    always_on : "true";
    leakage_power () {
      value : 0.0334733;
      when : "!A";
    }
    leakage_power () {
      value : 0.0473107;
      when : "A";
    }
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : backup_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0107172;
      rise_capacitance : 0.010717;
      fall_capacitance : 0.0107174;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      power_down_function : "(!KAPWR+VGND)";
      max_capacitance : 1.4;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0848522, 0.144494, 0.297415, 0.698336, 1.84956", \
            "0.0964017, 0.155928, 0.309015, 0.709975, 1.86146", \
            "0.139236, 0.198342, 0.351934, 0.753508, 1.90521", \
            "0.220386, 0.282927, 0.437706, 0.839611, 1.99158", \
            "0.325286, 0.399758, 0.555849, 0.958401, 2.11086");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.113976, 0.153758, 0.232414, 0.421937, 0.960702", \
            "0.126843, 0.166627, 0.245351, 0.43472, 0.973716", \
            "0.18001, 0.219653, 0.298606, 0.4885, 1.02807", \
            "0.32998, 0.373993, 0.455912, 0.646518, 1.18721", \
            "0.60347, 0.664388, 0.757178, 0.951716, 1.49411");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0284236, 0.0986012, 0.314898, 0.894026, 2.5593", \
            "0.0284211, 0.0986111, 0.314901, 0.894021, 2.5593", \
            "0.0293289, 0.0988208, 0.314908, 0.894025, 2.55929", \
            "0.0364639, 0.102737, 0.316236, 0.894042, 2.5593", \
            "0.0572675, 0.114494, 0.319204, 0.896155, 2.5599");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0253798, 0.0581089, 0.152284, 0.411582, 1.16542", \
            "0.0253876, 0.058117, 0.152289, 0.411589, 1.16541", \
            "0.0254122, 0.0582646, 0.152355, 0.411623, 1.16542", \
            "0.0341124, 0.0645202, 0.15547, 0.412092, 1.16543", \
            "0.0593273, 0.0889394, 0.170914, 0.418827, 1.16746");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0380907, 0.0922509, 0.247074, 0.655947, 1.82808", \
            "0.037475, 0.0914846, 0.246522, 0.65535, 1.82768", \
            "0.0361918, 0.0893166, 0.244875, 0.654603, 1.82771", \
            "0.0355992, 0.087836, 0.243394, 0.654224, 1.82982", \
            "0.0377642, 0.0891259, 0.244219, 0.655366, 1.83368");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.061049, 0.0141058, -0.138081, -0.547019, -1.72437", \
            "0.0603653, 0.0133968, -0.138721, -0.547818, -1.72505", \
            "0.0594299, 0.0119709, -0.139836, -0.548598, -1.72533", \
            "0.0589541, 0.0105499, -0.140844, -0.549232, -1.72529", \
            "0.0613941, 0.0116816, -0.139973, -0.548001, -1.72445");
        }
      }
    }
  }
  /* isolation clamp to 0, enable SLEEP_B active low, on KAPWR; 3.840 x 3.330 um */
  cell ("sky130_icary_sc_hsr__iso0n_1") {
    area : 12.7872;
    cell_footprint : "sky130_icary_sc_hsr__iso0n";
    cell_leakage_power : 0.0100428;
    is_isolation_cell : "true";
    leakage_power () {
      value : 0.00795586;
      when : "!A&!SLEEP_B";
    }
    leakage_power () {
      value : 0.010835;
      when : "A&!SLEEP_B";
    }
    leakage_power () {
      value : 0.0114091;
      when : "!A&SLEEP_B";
    }
    leakage_power () {
      value : 0.00997109;
      when : "A&SLEEP_B";
    }
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : backup_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0031041;
      rise_capacitance : 0.00312276;
      fall_capacitance : 0.00308543;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("SLEEP_B") {
      direction : input;
      capacitance : 0.00318655;
      rise_capacitance : 0.00318645;
      fall_capacitance : 0.00318666;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      always_on : true;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      function : "(A&SLEEP_B)";
      power_down_function : "(!KAPWR+VGND)";
      max_capacitance : 0.15;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      always_on : true;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.118516, 0.167798, 0.313414, 0.695068, 1.55236", \
            "0.129805, 0.179069, 0.324745, 0.706592, 1.56439", \
            "0.165692, 0.214775, 0.360506, 0.742574, 1.60033", \
            "0.247868, 0.299461, 0.446584, 0.829017, 1.68704", \
            "0.363991, 0.423614, 0.57328, 0.956783, 1.81562");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.115025, 0.143947, 0.216171, 0.394953, 0.793974", \
            "0.128754, 0.157684, 0.229961, 0.409062, 0.808781", \
            "0.182165, 0.210992, 0.283413, 0.463072, 0.86369", \
            "0.335052, 0.366681, 0.441495, 0.62172, 1.02369", \
            "0.615439, 0.658483, 0.74236, 0.925528, 1.32934");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0408607, 0.0982813, 0.297819, 0.83703, 2.05082", \
            "0.0408628, 0.0982841, 0.297818, 0.83703, 2.05082", \
            "0.0410541, 0.0983901, 0.297827, 0.837026, 2.05082", \
            "0.046352, 0.102053, 0.299078, 0.837053, 2.05082", \
            "0.0620122, 0.112976, 0.302202, 0.838919, 2.05162");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0257065, 0.0519416, 0.137246, 0.373907, 0.912048", \
            "0.0257475, 0.0519216, 0.137238, 0.373894, 0.912042", \
            "0.0258111, 0.0520286, 0.137247, 0.373885, 0.912047", \
            "0.0316631, 0.0567111, 0.139552, 0.374148, 0.912061", \
            "0.0511583, 0.0752633, 0.15094, 0.378751, 0.914212");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00647187, 0.0125325, 0.0319728, 0.0830462, 0.197422", \
            "0.00631344, 0.0123706, 0.0318214, 0.0829128, 0.19729", \
            "0.00601794, 0.0120378, 0.0315013, 0.0827202, 0.19731", \
            "0.0057653, 0.0117197, 0.0311826, 0.0825485, 0.197539", \
            "0.00584746, 0.011725, 0.0311362, 0.082549, 0.197862");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0152966, 0.00989264, -0.00905696, -0.0601056, -0.175244", \
            "0.0151306, 0.00972272, -0.00922416, -0.0602843, -0.175389", \
            "0.0149023, 0.00944613, -0.0094848, -0.0605102, -0.175513", \
            "0.0147832, 0.00925664, -0.00964539, -0.0606459, -0.175592", \
            "0.0152472, 0.0096192, -0.00932464, -0.0602931, -0.175334");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.11008, 0.159497, 0.304944, 0.686372, 1.54351", \
            "0.120675, 0.169998, 0.315528, 0.697128, 1.55464", \
            "0.16145, 0.210348, 0.35605, 0.738196, 1.59598", \
            "0.243959, 0.295068, 0.442857, 0.825449, 1.68359", \
            "0.349132, 0.407788, 0.556263, 0.940462, 1.80021");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.100708, 0.129027, 0.200403, 0.378585, 0.777587", \
            "0.113898, 0.142221, 0.213659, 0.392179, 0.79155", \
            "0.166521, 0.194798, 0.266494, 0.445603, 0.845857", \
            "0.306776, 0.339264, 0.414547, 0.594503, 0.996023", \
            "0.555863, 0.60166, 0.6879, 0.871302, 1.27499");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0407982, 0.098235, 0.297815, 0.837027, 2.05082", \
            "0.0407822, 0.0982417, 0.297815, 0.837026, 2.05082", \
            "0.0411112, 0.0984262, 0.29783, 0.837029, 2.05082", \
            "0.0466181, 0.102261, 0.30001, 0.837091, 2.05082", \
            "0.064262, 0.112552, 0.302208, 0.840579, 2.0526");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0247336, 0.0509597, 0.136371, 0.373208, 0.911491", \
            "0.0247341, 0.0509513, 0.136363, 0.373221, 0.911481", \
            "0.0249197, 0.0511012, 0.136378, 0.373218, 0.911501", \
            "0.033179, 0.0578287, 0.140079, 0.373715, 0.911497", \
            "0.0547233, 0.0796584, 0.153553, 0.379112, 0.914061");
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00642726, 0.012511, 0.0319206, 0.082968, 0.197347", \
            "0.00622795, 0.0122978, 0.0317277, 0.0827917, 0.197224", \
            "0.0058577, 0.0118494, 0.0313094, 0.0825368, 0.197133", \
            "0.0056772, 0.0115994, 0.0310419, 0.0824245, 0.197435", \
            "0.00613779, 0.0119869, 0.0313707, 0.082779, 0.198106");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0130775, 0.00764558, -0.011414, -0.062554, -0.17771", \
            "0.0128191, 0.00738618, -0.011664, -0.0628115, -0.177974", \
            "0.0124062, 0.00694016, -0.0120503, -0.0631441, -0.178216", \
            "0.0122154, 0.00668978, -0.0122391, -0.0632872, -0.178292", \
            "0.0126669, 0.00704602, -0.0119012, -0.0628972, -0.17798");
        }
      }
    }
  }
  /* isolation clamp to 1, enable SLEEP active high, on KAPWR; 3.840 x 3.330 um */
  cell ("sky130_icary_sc_hsr__iso1p_1") {
    area : 12.7872;
    cell_footprint : "sky130_icary_sc_hsr__iso1p";
    cell_leakage_power : 0.0117557;
    is_isolation_cell : "true";
    leakage_power () {
      value : 0.0143252;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      value : 0.0113361;
      when : "A&!SLEEP";
    }
    leakage_power () {
      value : 0.0108322;
      when : "!A&SLEEP";
    }
    leakage_power () {
      value : 0.0105291;
      when : "A&SLEEP";
    }
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : backup_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00311758;
      rise_capacitance : 0.00311757;
      fall_capacitance : 0.0031176;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.00321359;
      rise_capacitance : 0.00321366;
      fall_capacitance : 0.00321352;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      always_on : true;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      function : "(A|SLEEP)";
      power_down_function : "(!KAPWR+VGND)";
      max_capacitance : 0.15;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      always_on : true;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0875142, 0.134367, 0.27951, 0.661289, 1.51881", \
            "0.0998114, 0.146573, 0.2918, 0.67377, 1.5316", \
            "0.144381, 0.190691, 0.336137, 0.718625, 1.57674", \
            "0.230516, 0.278075, 0.424134, 0.806958, 1.66538", \
            "0.345173, 0.398207, 0.544446, 0.927938, 1.78708");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.188688, 0.226915, 0.311133, 0.495418, 0.894872", \
            "0.200998, 0.239137, 0.323337, 0.507847, 0.908296", \
            "0.247303, 0.285303, 0.369508, 0.55451, 0.955889", \
            "0.381001, 0.420836, 0.506452, 0.691948, 1.09458", \
            "0.650623, 0.700107, 0.798276, 0.991471, 1.39666");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0361027, 0.0954156, 0.297214, 0.836572, 2.05027", \
            "0.0361093, 0.095408, 0.297213, 0.836565, 2.05028", \
            "0.036353, 0.0953961, 0.297188, 0.83656, 2.05027", \
            "0.0408407, 0.0975432, 0.298077, 0.83662, 2.05029", \
            "0.0547511, 0.104746, 0.299536, 0.838328, 2.05109");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0366801, 0.0661599, 0.150832, 0.379522, 0.913693", \
            "0.0366807, 0.0661745, 0.150831, 0.379504, 0.913695", \
            "0.0366991, 0.0662229, 0.150845, 0.379486, 0.913704", \
            "0.0403334, 0.0695705, 0.152428, 0.379794, 0.913712", \
            "0.0558151, 0.0871839, 0.169467, 0.389423, 0.916691");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00766059, 0.0137558, 0.0331886, 0.0843152, 0.198731", \
            "0.00752189, 0.0136013, 0.0330509, 0.0841728, 0.198677", \
            "0.00724382, 0.0132526, 0.0327347, 0.0840128, 0.198672", \
            "0.00704392, 0.0129846, 0.032441, 0.083848, 0.198899", \
            "0.0074023, 0.013271, 0.0326664, 0.0840816, 0.199432");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0147224, 0.00930965, -0.0095888, -0.060619, -0.175732", \
            "0.014544, 0.00911554, -0.00978925, -0.0608219, -0.175911", \
            "0.0143776, 0.00892194, -0.00999453, -0.061025, -0.176029", \
            "0.0142486, 0.00873171, -0.0101733, -0.0612086, -0.176191", \
            "0.0142913, 0.00867693, -0.0102589, -0.0612519, -0.176333");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0798603, 0.126314, 0.270556, 0.651652, 1.5089", \
            "0.0922577, 0.138585, 0.283078, 0.664404, 1.52188", \
            "0.133916, 0.179954, 0.324952, 0.706936, 1.56466", \
            "0.207623, 0.255303, 0.401046, 0.783552, 1.64159", \
            "0.298117, 0.35326, 0.499503, 0.882617, 1.74144");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.171052, 0.208958, 0.292507, 0.476185, 0.875137", \
            "0.180132, 0.217976, 0.301552, 0.485354, 0.885198", \
            "0.225842, 0.263515, 0.347127, 0.53137, 0.93203", \
            "0.373101, 0.412612, 0.498125, 0.68313, 1.0851", \
            "0.649434, 0.70119, 0.797015, 0.988343, 1.39466");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0352847, 0.0946449, 0.296593, 0.836057, 2.04984", \
            "0.0353004, 0.0946505, 0.296591, 0.836057, 2.04984", \
            "0.0362442, 0.0948103, 0.296595, 0.836054, 2.04983", \
            "0.0417145, 0.0975149, 0.297694, 0.836144, 2.04984", \
            "0.0591257, 0.107076, 0.299345, 0.837911, 2.05068");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0366788, 0.0661604, 0.150844, 0.379516, 0.913692", \
            "0.0366787, 0.066157, 0.150845, 0.379517, 0.91371", \
            "0.0367018, 0.0662587, 0.150874, 0.3795, 0.913693", \
            "0.0413562, 0.070159, 0.152885, 0.379906, 0.913721", \
            "0.0638761, 0.091053, 0.167821, 0.389688, 0.918697");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0064475, 0.0125502, 0.0318856, 0.0829042, 0.197314", \
            "0.00633109, 0.012412, 0.0317888, 0.0828378, 0.197306", \
            "0.00588026, 0.0118934, 0.0313507, 0.0825693, 0.197157", \
            "0.00557283, 0.011513, 0.030963, 0.0823387, 0.197352", \
            "0.00596074, 0.0118237, 0.0312187, 0.0826262, 0.197949");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0130374, 0.0076051, -0.0113428, -0.0624173, -0.177584", \
            "0.0127867, 0.00734658, -0.0116002, -0.0626808, -0.177803", \
            "0.012553, 0.00707477, -0.0118709, -0.0629304, -0.177969", \
            "0.0124683, 0.00691278, -0.0120098, -0.0630386, -0.178033", \
            "0.0129344, 0.00728208, -0.0116809, -0.0626689, -0.177741");
        }
      }
    }
  }
  /* tie high on KAPWR; 2.880 x 3.330 um */
  cell ("sky130_icary_sc_hsr__tiehi_1") {
    area : 9.5904;
    cell_footprint : "sky130_icary_sc_hsr__tiehi";
    cell_leakage_power : 1.38778e-08;
    dont_use : true;
    leakage_power () {
      value : 1.38778e-08;
    }
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : backup_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("HI") {
      direction : output;
      function : "1";
      power_down_function : "(!KAPWR+VGND)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
  }
  /* tie low on KAPWR; 2.880 x 3.330 um */
  cell ("sky130_icary_sc_hsr__tielo_1") {
    area : 9.5904;
    cell_footprint : "sky130_icary_sc_hsr__tielo";
    cell_leakage_power : 4.51029e-08;
    dont_use : true;
    leakage_power () {
      value : 4.51029e-08;
    }
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : backup_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("LO") {
      direction : output;
      function : "0";
      power_down_function : "(!KAPWR+VGND)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
  }
  /* hvt header power switch KAPWR -> virtual VPWR, SLEEP high = off; 2.880 x 3.330 um */
  cell ("sky130_icary_sc_hsr__hvthdr_4") {
    area : 9.5904;
    cell_footprint : "sky130_icary_sc_hsr__hvthdr";
    cell_leakage_power : 0.00654819;
    dont_use : true;
    switch_cell_type : coarse_grain;
    leakage_power () {
      value : 0.00654819;
      when : "SLEEP";
    }
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : primary_power;
      direction : input;
      related_bias_pin : "VPB";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : internal_power;
      direction : output;
      switch_function : "SLEEP";
      pg_function : "KAPWR";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.00568348;
      rise_capacitance : 0.00568711;
      fall_capacitance : 0.00567984;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      switch_pin : true;
    }
  }
  /* hvt header power switch KAPWR -> virtual VPWR, SLEEP high = off; 4.800 x 3.330 um */
  cell ("sky130_icary_sc_hsr__hvthdr_8") {
    area : 15.984;
    cell_footprint : "sky130_icary_sc_hsr__hvthdr";
    cell_leakage_power : 0.0131004;
    dont_use : true;
    switch_cell_type : coarse_grain;
    leakage_power () {
      value : 0.0131004;
      when : "SLEEP";
    }
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : primary_power;
      direction : input;
      related_bias_pin : "VPB";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : internal_power;
      direction : output;
      switch_function : "SLEEP";
      pg_function : "KAPWR";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0109455;
      rise_capacitance : 0.0109537;
      fall_capacitance : 0.0109373;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      switch_pin : true;
    }
  }
  /* hvt header power switch KAPWR -> virtual VPWR, SLEEP high = off; 8.160 x 3.330 um */
  cell ("sky130_icary_sc_hsr__hvthdr_16") {
    area : 27.1728;
    cell_footprint : "sky130_icary_sc_hsr__hvthdr";
    cell_leakage_power : 0.0261909;
    dont_use : true;
    switch_cell_type : coarse_grain;
    leakage_power () {
      value : 0.0261909;
      when : "SLEEP";
    }
    pg_pin ("KAPWR") {
      voltage_name : "KAPWR";
      pg_type : primary_power;
      direction : input;
      related_bias_pin : "VPB";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : internal_power;
      direction : output;
      switch_function : "SLEEP";
      pg_function : "KAPWR";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0214703;
      rise_capacitance : 0.0214902;
      fall_capacitance : 0.0214504;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      switch_pin : true;
    }
  }
}
