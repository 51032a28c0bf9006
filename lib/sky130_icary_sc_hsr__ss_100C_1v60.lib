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
      capacitance : 0.00277284;
      rise_capacitance : 0.00277302;
      fall_capacitance : 0.00277267;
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
          values ("0.0817474, 0.133704, 0.279447, 0.663033, 1.76572", \
            "0.0940435, 0.145883, 0.291776, 0.675726, 1.77852", \
            "0.138314, 0.189748, 0.335959, 0.720504, 1.82354", \
            "0.223878, 0.278871, 0.425913, 0.81074, 1.91409", \
            "0.335232, 0.403042, 0.551544, 0.936775, 2.04054");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.1146, 0.150464, 0.225594, 0.405707, 0.919786", \
            "0.128091, 0.163939, 0.239133, 0.419491, 0.934044", \
            "0.181426, 0.217106, 0.292443, 0.473165, 0.988093", \
            "0.334964, 0.37505, 0.453167, 0.634333, 1.14983", \
            "0.615415, 0.673049, 0.764035, 0.949578, 1.46615");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.027424, 0.0900361, 0.29455, 0.842452, 2.4176", \
            "0.027423, 0.0900382, 0.294548, 0.842441, 2.4176", \
            "0.0281649, 0.0902114, 0.294553, 0.84245, 2.4176", \
            "0.035655, 0.0940698, 0.295646, 0.842458, 2.4176", \
            "0.0560045, 0.107045, 0.298617, 0.844372, 2.41815");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0241283, 0.0531991, 0.13853, 0.375722, 1.06965", \
            "0.0241323, 0.0532172, 0.138528, 0.375728, 1.06965", \
            "0.0241898, 0.0533297, 0.138537, 0.375736, 1.06965", \
            "0.0320262, 0.0592891, 0.141284, 0.376033, 1.06965", \
            "0.0555884, 0.0843706, 0.158132, 0.382857, 1.07145");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0105687, 0.0235363, 0.0623274, 0.16471, 0.458419", \
            "0.0104085, 0.0233386, 0.0621766, 0.16457, 0.458352", \
            "0.0100021, 0.0227451, 0.0616739, 0.164251, 0.458155", \
            "0.00975606, 0.0223067, 0.0612126, 0.163984, 0.45829", \
            "0.0102157, 0.0225677, 0.0613458, 0.16416, 0.458848");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0158445, 0.0045104, -0.0334874, -0.135743, -0.430147", \
            "0.0156272, 0.00428992, -0.0336987, -0.13598, -0.430313", \
            "0.015343, 0.00389328, -0.0340362, -0.136242, -0.430495", \
            "0.0151474, 0.00349744, -0.0343381, -0.136423, -0.430557", \
            "0.0156584, 0.0037328, -0.0341794, -0.136162, -0.430297");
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
      capacitance : 0.00530893;
      rise_capacitance : 0.0053084;
      fall_capacitance : 0.00530946;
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
          values ("0.0790317, 0.134591, 0.28401, 0.677201, 1.80742", \
            "0.0912143, 0.146622, 0.296225, 0.689741, 1.82018", \
            "0.134517, 0.189492, 0.339531, 0.733678, 1.86434", \
            "0.21554, 0.273846, 0.424789, 0.819244, 1.95019", \
            "0.319212, 0.389752, 0.541794, 0.93672, 2.06811");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.108848, 0.146075, 0.222407, 0.407156, 0.933923", \
            "0.122343, 0.159544, 0.23595, 0.42082, 0.948168", \
            "0.175794, 0.21281, 0.289381, 0.474672, 1.00249", \
            "0.325833, 0.367327, 0.446761, 0.63253, 1.16109", \
            "0.597827, 0.656435, 0.747079, 0.936603, 1.46648");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0272529, 0.0938751, 0.304287, 0.867755, 2.4878", \
            "0.0272428, 0.0938905, 0.304288, 0.86777, 2.4878", \
            "0.0281631, 0.0940612, 0.304288, 0.867755, 2.4878", \
            "0.035363, 0.097771, 0.305461, 0.867788, 2.4878", \
            "0.0556515, 0.10971, 0.308267, 0.869765, 2.48837");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0239331, 0.0547483, 0.144057, 0.390902, 1.1106", \
            "0.0239207, 0.0547519, 0.144054, 0.390901, 1.1106", \
            "0.0239519, 0.0548356, 0.144058, 0.390885, 1.1106", \
            "0.0322804, 0.060968, 0.146959, 0.391201, 1.1106", \
            "0.056229, 0.085186, 0.162337, 0.397603, 1.11251");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0196512, 0.0463691, 0.123848, 0.328472, 0.915344", \
            "0.0193304, 0.0459522, 0.123542, 0.328194, 0.915232", \
            "0.0185659, 0.0447691, 0.122598, 0.327638, 0.91496", \
            "0.0181582, 0.0439496, 0.121758, 0.327251, 0.915568", \
            "0.0191622, 0.0445328, 0.122099, 0.327715, 0.917008");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0305376, 0.00735536, -0.0687118, -0.273219, -0.862024", \
            "0.030148, 0.006948, -0.0690901, -0.273665, -0.862323", \
            "0.0296197, 0.0061648, -0.0697173, -0.274132, -0.862587", \
            "0.0292918, 0.00540784, -0.0702685, -0.274457, -0.862645", \
            "0.030397, 0.00592064, -0.069892, -0.273876, -0.862138");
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
      capacitance : 0.010395;
      rise_capacitance : 0.0103946;
      fall_capacitance : 0.0103953;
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
          values ("0.083868, 0.143505, 0.296417, 0.697262, 1.84847", \
            "0.0956116, 0.155127, 0.308207, 0.709163, 1.86065", \
            "0.138489, 0.197585, 0.351175, 0.752751, 1.90445", \
            "0.219507, 0.282031, 0.436812, 0.838715, 1.99068", \
            "0.324242, 0.398658, 0.554749, 0.957303, 2.10976");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.112893, 0.152649, 0.231276, 0.420763, 0.959367", \
            "0.125974, 0.165734, 0.244432, 0.433789, 0.972785", \
            "0.179228, 0.218845, 0.297774, 0.487665, 1.02723", \
            "0.329159, 0.373153, 0.455052, 0.645646, 1.18634", \
            "0.602514, 0.663397, 0.756129, 0.950673, 1.49306");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0283883, 0.09859, 0.314895, 0.894024, 2.5593", \
            "0.0283917, 0.0985998, 0.3149, 0.894023, 2.5593", \
            "0.0292965, 0.0988195, 0.314909, 0.894023, 2.5593", \
            "0.036491, 0.102728, 0.31624, 0.894037, 2.5593", \
            "0.0572535, 0.114483, 0.319198, 0.896163, 2.5599");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0253393, 0.0580819, 0.152267, 0.411591, 1.16542", \
            "0.0253445, 0.0580943, 0.152262, 0.411594, 1.16541", \
            "0.0253821, 0.0582194, 0.152327, 0.411607, 1.16542", \
            "0.0340942, 0.0645091, 0.155459, 0.412094, 1.16542", \
            "0.0593163, 0.0889106, 0.170877, 0.418813, 1.16746");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0382189, 0.092389, 0.247194, 0.656075, 1.82816", \
            "0.0375965, 0.091611, 0.24664, 0.655477, 1.82782", \
            "0.0363042, 0.0894318, 0.244989, 0.654718, 1.82782", \
            "0.0357142, 0.0879486, 0.243507, 0.654338, 1.82994", \
            "0.037876, 0.0892389, 0.24433, 0.655478, 1.83379");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0609224, 0.013975, -0.138225, -0.547143, -1.72457", \
            "0.0602282, 0.0132541, -0.138867, -0.54797, -1.72521", \
            "0.059277, 0.011817, -0.13999, -0.54875, -1.72549", \
            "0.0588045, 0.0103992, -0.140997, -0.549384, -1.72544", \
            "0.0612384, 0.0115275, -0.14013, -0.548152, -1.7246");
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
      capacitance : 0.00278278;
      rise_capacitance : 0.00280135;
      fall_capacitance : 0.00276422;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("SLEEP_B") {
      direction : input;
      capacitance : 0.00286372;
      rise_capacitance : 0.00286361;
      fall_capacitance : 0.00286384;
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
          values ("0.117024, 0.166231, 0.311805, 0.693439, 1.55074", \
            "0.128322, 0.177509, 0.323145, 0.704983, 1.56277", \
            "0.164187, 0.21319, 0.358885, 0.740943, 1.5987", \
            "0.245785, 0.297293, 0.444386, 0.826814, 1.68483", \
            "0.360467, 0.419999, 0.569571, 0.953071, 1.8119");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.113584, 0.142367, 0.214451, 0.393204, 0.792203", \
            "0.12732, 0.156114, 0.22825, 0.407328, 0.80705", \
            "0.180737, 0.209429, 0.281711, 0.461349, 0.861971", \
            "0.333036, 0.364539, 0.439235, 0.61944, 1.0214", \
            "0.611884, 0.654716, 0.738297, 0.921362, 1.32519");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0405894, 0.098048, 0.297678, 0.836901, 2.0507", \
            "0.0405839, 0.0980488, 0.297675, 0.836906, 2.0507", \
            "0.040783, 0.0981583, 0.297685, 0.836897, 2.0507", \
            "0.0460966, 0.101808, 0.298941, 0.836934, 2.0507", \
            "0.0618001, 0.112696, 0.302018, 0.838807, 2.05151");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0254955, 0.0516791, 0.137061, 0.373824, 0.912001", \
            "0.0254923, 0.0516704, 0.137054, 0.373832, 0.911997", \
            "0.0255722, 0.0517585, 0.13707, 0.373826, 0.911981", \
            "0.0314609, 0.0564684, 0.139398, 0.374087, 0.912016", \
            "0.0508554, 0.0748624, 0.15059, 0.378632, 0.914193");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00656173, 0.0126246, 0.0320632, 0.0831342, 0.197512", \
            "0.00639822, 0.0124581, 0.0319082, 0.0829987, 0.197373", \
            "0.00610173, 0.0121235, 0.0315864, 0.082804, 0.197395", \
            "0.00584982, 0.011805, 0.0312688, 0.0826341, 0.197624", \
            "0.00593462, 0.011813, 0.031225, 0.0826376, 0.19795");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0149764, 0.00957042, -0.00938112, -0.0604306, -0.175572", \
            "0.0148072, 0.00939917, -0.0095496, -0.0606112, -0.175715", \
            "0.0145741, 0.00912042, -0.00981109, -0.0608375, -0.175841", \
            "0.014458, 0.008932, -0.00996978, -0.0609709, -0.175919", \
            "0.0149232, 0.00929685, -0.00964667, -0.0606152, -0.175657");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.108631, 0.157986, 0.30345, 0.68491, 1.54208", \
            "0.119229, 0.168483, 0.314024, 0.695662, 1.5532", \
            "0.159934, 0.208761, 0.354458, 0.73664, 1.59446", \
            "0.241478, 0.292493, 0.440296, 0.822911, 1.68107", \
            "0.344949, 0.403421, 0.551791, 0.936023, 1.79582");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0992378, 0.127434, 0.198689, 0.376867, 0.775843", \
            "0.11244, 0.140635, 0.211955, 0.390465, 0.789846", \
            "0.165083, 0.193231, 0.264806, 0.443909, 0.844176", \
            "0.304487, 0.336855, 0.412015, 0.591981, 0.993512", \
            "0.551753, 0.597362, 0.683303, 0.866593, 1.27031");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0405265, 0.0980022, 0.297675, 0.836896, 2.0507", \
            "0.0405107, 0.0980069, 0.297675, 0.836896, 2.0507", \
            "0.0408473, 0.0981942, 0.297687, 0.836907, 2.0507", \
            "0.04633, 0.102036, 0.299915, 0.836968, 2.0507", \
            "0.0639322, 0.112186, 0.302046, 0.840544, 2.05253");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.024469, 0.0506793, 0.136181, 0.373134, 0.911427", \
            "0.0244605, 0.0506808, 0.136179, 0.373139, 0.911425", \
            "0.0246813, 0.0508274, 0.136197, 0.373136, 0.911441", \
            "0.0329842, 0.0576011, 0.139929, 0.373646, 0.911427", \
            "0.0544575, 0.0792849, 0.153195, 0.378963, 0.914029");
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00655448, 0.0126434, 0.0320594, 0.0831152, 0.197496", \
            "0.00635246, 0.0124264, 0.0318622, 0.0829323, 0.197371", \
            "0.0059828, 0.0119774, 0.0314411, 0.0826739, 0.197275", \
            "0.00581035, 0.0117338, 0.0311781, 0.0825634, 0.197578", \
            "0.00627768, 0.0121277, 0.0315131, 0.0829224, 0.198251");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0126935, 0.0072651, -0.0117869, -0.0629226, -0.17808", \
            "0.0124317, 0.00700262, -0.0120411, -0.0631853, -0.178346", \
            "0.0120168, 0.00655528, -0.0124296, -0.0635185, -0.178588", \
            "0.0118331, 0.00630901, -0.0126169, -0.0636609, -0.178662", \
            "0.0122894, 0.00666974, -0.0122754, -0.0632693, -0.178349");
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
      value : 0.0105292;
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
      capacitance : 0.00279567;
      rise_capacitance : 0.00279567;
      fall_capacitance : 0.00279567;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0028631;
      rise_capacitance : 0.00286319;
      fall_capacitance : 0.00286301;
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
          values ("0.0867056, 0.133556, 0.278693, 0.660458, 1.51799", \
            "0.0990206, 0.14578, 0.291, 0.672967, 1.5308", \
            "0.143506, 0.18981, 0.335257, 0.717745, 1.57586", \
            "0.229087, 0.276622, 0.422682, 0.805512, 1.66394", \
            "0.342775, 0.395727, 0.541939, 0.925437, 1.78458");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.18677, 0.224841, 0.308809, 0.492939, 0.892348", \
            "0.19909, 0.237071, 0.321024, 0.505379, 0.905808", \
            "0.245423, 0.283263, 0.367222, 0.552068, 0.953435", \
            "0.378866, 0.418588, 0.50403, 0.689384, 1.092", \
            "0.647367, 0.696763, 0.794737, 0.987758, 1.39293");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0359577, 0.0952723, 0.297088, 0.836446, 2.05015", \
            "0.0359407, 0.0952742, 0.297087, 0.836441, 2.05015", \
            "0.0362154, 0.0952586, 0.297062, 0.836436, 2.05014", \
            "0.040632, 0.0973872, 0.297957, 0.836494, 2.05016", \
            "0.054488, 0.104504, 0.299401, 0.838209, 2.05097");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0363669, 0.0658098, 0.150469, 0.379306, 0.913631", \
            "0.0363738, 0.0658211, 0.15047, 0.379303, 0.913631", \
            "0.0363866, 0.0658705, 0.150482, 0.379284, 0.913623", \
            "0.0400714, 0.0693066, 0.152125, 0.379618, 0.913626", \
            "0.0555705, 0.086915, 0.169143, 0.389165, 0.916621");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00775222, 0.0138486, 0.0332803, 0.0844064, 0.198822", \
            "0.00761192, 0.0136923, 0.0331416, 0.0842624, 0.198768", \
            "0.0073311, 0.0133408, 0.0328232, 0.0841008, 0.19876", \
            "0.00713106, 0.0130725, 0.0325294, 0.083936, 0.198987", \
            "0.007492, 0.0133616, 0.0327573, 0.0841728, 0.199523");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0144544, 0.00904414, -0.00985637, -0.0608886, -0.176002", \
            "0.0142736, 0.00884808, -0.0100577, -0.0610925, -0.176183", \
            "0.0141104, 0.00865472, -0.0102632, -0.0612944, -0.176299", \
            "0.0139791, 0.00846387, -0.0104416, -0.0614772, -0.17646", \
            "0.0140224, 0.00840883, -0.0105266, -0.0615197, -0.176602");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0790302, 0.125512, 0.269811, 0.650931, 1.50821", \
            "0.0914522, 0.137795, 0.282335, 0.663707, 1.52119", \
            "0.132982, 0.179029, 0.324051, 0.706069, 1.56382", \
            "0.20604, 0.253704, 0.399486, 0.782016, 1.64008", \
            "0.295394, 0.350475, 0.496695, 0.879844, 1.73871");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.169191, 0.206946, 0.290277, 0.473828, 0.872715", \
            "0.178272, 0.215964, 0.299318, 0.482983, 0.882829", \
            "0.224005, 0.261527, 0.344914, 0.529023, 0.929682", \
            "0.370879, 0.410262, 0.495619, 0.680502, 1.08247", \
            "0.645704, 0.697297, 0.792824, 0.98395, 1.3903");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0351247, 0.0945037, 0.296461, 0.835927, 2.04971", \
            "0.035136, 0.0945102, 0.296463, 0.83593, 2.04971", \
            "0.0361039, 0.0946661, 0.296463, 0.835922, 2.0497", \
            "0.0415274, 0.0973738, 0.297606, 0.836019, 2.04971", \
            "0.0588858, 0.10685, 0.299231, 0.837863, 2.05058");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0363764, 0.0658009, 0.150468, 0.379317, 0.91363", \
            "0.0363756, 0.0657974, 0.15047, 0.3793, 0.913632", \
            "0.036398, 0.0659, 0.150502, 0.379274, 0.913616", \
            "0.0411053, 0.0698886, 0.152607, 0.379725, 0.913629", \
            "0.063594, 0.0906746, 0.167401, 0.389444, 0.918652");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00649227, 0.0126013, 0.0319442, 0.0829686, 0.197382", \
            "0.00637416, 0.0124595, 0.0318435, 0.0828998, 0.19737", \
            "0.00592488, 0.0119408, 0.0314019, 0.082627, 0.197218", \
            "0.00562365, 0.011565, 0.031017, 0.0823952, 0.197413", \
            "0.0060176, 0.0118816, 0.0312778, 0.0826864, 0.198011");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0127895, 0.00736218, -0.0115778, -0.0626466, -0.177815", \
            "0.0125389, 0.00710173, -0.0118371, -0.0629125, -0.178032", \
            "0.0123043, 0.00682915, -0.0121097, -0.0631626, -0.178198", \
            "0.0122245, 0.0066711, -0.012248, -0.0632723, -0.178263", \
            "0.0126954, 0.00704395, -0.0119169, -0.0629025, -0.177971");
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
      capacitance : 0.00545079;
      rise_capacitance : 0.00545426;
      fall_capacitance : 0.00544733;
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
      capacitance : 0.0107132;
      rise_capacitance : 0.010721;
      fall_capacitance : 0.0107054;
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
      capacitance : 0.0212382;
      rise_capacitance : 0.0212577;
      fall_capacitance : 0.0212188;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      switch_pin : true;
    }
  }
}
