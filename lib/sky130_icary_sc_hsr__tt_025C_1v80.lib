/* sky130_icary_sc_hsr__tt_025C_1v80 -- ICARY retention/standby cells for SKY130 hs rows (3.33 um, site unit).
   Characterised by tcl/icary/char.tcl (scripts/char.tcl) with ngspice from Magic RC-extracted
   netlists; models: sky130A combined sky130.lib.spice section tt, 25 C, VDD 1.80 V.
   Internal energy = KAPWR energy per input edge minus C_load*VDD^2/2 on each output edge (kit convention).
   Leakage = KAPWR current x VDD at DC, gmin 1e-15; headers: off state with the virtual VPWR at 0 V.
   Logic is supplied from KAPWR (backup_power); VPWR (primary_power) passes through. */
library ("sky130_icary_sc_hsr__tt_025C_1v80") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_max_transition : 1.5;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "tt_025C_1v80";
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
    cell_leakage_power : 0.00437152;
    always_on : "true";
    leakage_power () {
      value : 0.00556625;
      when : "!A";
    }
    leakage_power () {
      value : 0.0031768;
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
      capacitance : 0.00283065;
      rise_capacitance : 0.00283074;
      fall_capacitance : 0.00283056;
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
          values ("0.0555868, 0.0937482, 0.201469, 0.48466, 1.29872", \
            "0.0665703, 0.104496, 0.212363, 0.496042, 1.3102", \
            "0.0991441, 0.137405, 0.245383, 0.529498, 1.34386", \
            "0.141668, 0.183299, 0.291473, 0.575984, 1.39054", \
            "0.15645, 0.211552, 0.321489, 0.60541, 1.42049");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.079864, 0.105166, 0.156834, 0.278739, 0.626157", \
            "0.0925355, 0.117781, 0.169503, 0.291585, 0.639446", \
            "0.142856, 0.168034, 0.219913, 0.342238, 0.690211", \
            "0.263518, 0.295742, 0.352002, 0.475718, 0.823536", \
            "0.478488, 0.524988, 0.595623, 0.723887, 1.07231");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0192637, 0.0665166, 0.220594, 0.632946, 1.81837", \
            "0.0192651, 0.0665267, 0.220594, 0.632926, 1.81837", \
            "0.0211336, 0.06727, 0.22061, 0.632946, 1.81837", \
            "0.0293541, 0.0708723, 0.221707, 0.633372, 1.81837", \
            "0.0468171, 0.0853288, 0.224439, 0.634324, 1.81913");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0173117, 0.0369039, 0.0939397, 0.252361, 0.71756", \
            "0.0172988, 0.0369086, 0.093939, 0.252357, 0.717582", \
            "0.0175919, 0.0371254, 0.0939964, 0.252365, 0.71758", \
            "0.0280702, 0.0466833, 0.0995088, 0.254, 0.7176", \
            "0.0467584, 0.070625, 0.118398, 0.261249, 0.720122");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0128807, 0.029351, 0.0785495, 0.208359, 0.580993", \
            "0.0126258, 0.0289678, 0.078246, 0.208161, 0.580779", \
            "0.0121161, 0.0281615, 0.0775073, 0.207569, 0.580325", \
            "0.012197, 0.02794, 0.0771617, 0.207329, 0.580255", \
            "0.013995, 0.0294151, 0.0783866, 0.208525, 0.581612");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0199139, 0.0055395, -0.0425531, -0.17196, -0.5446", \
            "0.01958, 0.0051723, -0.0428971, -0.17236, -0.544919", \
            "0.0192278, 0.00463464, -0.0433139, -0.172665, -0.545162", \
            "0.0194699, 0.00452844, -0.0433778, -0.172543, -0.544933", \
            "0.0214884, 0.00604674, -0.0420527, -0.171135, -0.543418");
        }
      }
    }
  }
  /* always-on buffer on KAPWR; 4.800 x 3.330 um */
  cell ("sky130_icary_sc_hsr__bufkapwr_4") {
    area : 15.984;
    cell_footprint : "sky130_icary_sc_hsr__bufkapwr";
    cell_leakage_power : 0.00874356;
    always_on : "true";
    leakage_power () {
      value : 0.0111341;
      when : "!A";
    }
    leakage_power () {
      value : 0.00635303;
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
      capacitance : 0.00542492;
      rise_capacitance : 0.00542456;
      fall_capacitance : 0.00542528;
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
          values ("0.0547165, 0.0959208, 0.206866, 0.498369, 1.33653", \
            "0.0656263, 0.106543, 0.217692, 0.509697, 1.34794", \
            "0.0965702, 0.137835, 0.249199, 0.541664, 1.38014", \
            "0.136049, 0.180257, 0.291889, 0.584829, 1.42348", \
            "0.146103, 0.203303, 0.316287, 0.608728, 1.44794");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.076804, 0.103332, 0.156278, 0.282426, 0.641408", \
            "0.0895626, 0.116031, 0.169031, 0.295208, 0.654715", \
            "0.139849, 0.16625, 0.219426, 0.345844, 0.705459", \
            "0.257394, 0.290671, 0.347834, 0.475638, 0.83512", \
            "0.467694, 0.515159, 0.585146, 0.716525, 1.07667");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.019266, 0.0698624, 0.229314, 0.656069, 1.88301", \
            "0.019261, 0.0698698, 0.229316, 0.656072, 1.883", \
            "0.0211309, 0.0706461, 0.22934, 0.656077, 1.88301", \
            "0.0290927, 0.0739426, 0.230512, 0.656523, 1.883", \
            "0.0465117, 0.0872373, 0.233038, 0.657508, 1.8838");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0172919, 0.0382931, 0.0988544, 0.265984, 0.755037", \
            "0.017289, 0.0383, 0.0988549, 0.265976, 0.755039", \
            "0.0176845, 0.0385224, 0.0989018, 0.265978, 0.755039", \
            "0.0284563, 0.0477755, 0.104154, 0.267676, 0.755047", \
            "0.0473825, 0.0713269, 0.121257, 0.27404, 0.757607");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0239501, 0.0578763, 0.156127, 0.415721, 1.16078", \
            "0.023472, 0.0570967, 0.155547, 0.415265, 1.16039", \
            "0.0225886, 0.0555727, 0.154224, 0.414247, 1.1596", \
            "0.0228832, 0.0552254, 0.153673, 0.413948, 1.15969", \
            "0.0266441, 0.058297, 0.156276, 0.416536, 1.16264");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0385288, 0.00909918, -0.0871877, -0.345969, -1.09125", \
            "0.0379793, 0.00846198, -0.0877594, -0.346713, -1.09184", \
            "0.0373464, 0.00743616, -0.0884988, -0.347239, -1.09223", \
            "0.0379456, 0.00728712, -0.088531, -0.346901, -1.09169", \
            "0.0421225, 0.0104227, -0.0857651, -0.34395, -1.08854");
        }
      }
    }
  }
  /* always-on buffer on KAPWR; 7.200 x 3.330 um */
  cell ("sky130_icary_sc_hsr__bufkapwr_8") {
    area : 23.976;
    cell_footprint : "sky130_icary_sc_hsr__bufkapwr";
    cell_leakage_power : 0.0174889;
    always_on : "true";
    leakage_power () {
      value : 0.02227;
      when : "!A";
    }
    leakage_power () {
      value : 0.0127078;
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
      capacitance : 0.0106265;
      rise_capacitance : 0.0106269;
      fall_capacitance : 0.0106262;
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
          values ("0.0600707, 0.10468, 0.218797, 0.517485, 1.37553", \
            "0.0705243, 0.114927, 0.229225, 0.528202, 1.38644", \
            "0.100761, 0.145616, 0.260256, 0.559744, 1.41821", \
            "0.140789, 0.188447, 0.303649, 0.603722, 1.46234", \
            "0.152737, 0.212861, 0.329575, 0.629253, 1.48854");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0809584, 0.109712, 0.164785, 0.295287, 0.665956", \
            "0.0934042, 0.122132, 0.177271, 0.307647, 0.678496", \
            "0.143381, 0.17209, 0.227489, 0.358182, 0.72916", \
            "0.26146, 0.296729, 0.356093, 0.488368, 0.859347", \
            "0.47411, 0.523371, 0.594992, 0.730884, 1.10273");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0204722, 0.0739061, 0.239162, 0.681561, 1.95363", \
            "0.020502, 0.0739348, 0.239166, 0.681555, 1.95362", \
            "0.0222342, 0.0748263, 0.239219, 0.681575, 1.95363", \
            "0.0298962, 0.0782304, 0.240607, 0.68209, 1.95362", \
            "0.0477109, 0.0909675, 0.243238, 0.683116, 1.95451");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0185332, 0.0411565, 0.106206, 0.285412, 0.808436", \
            "0.0185296, 0.0411757, 0.106229, 0.285408, 0.80842", \
            "0.0189818, 0.0414753, 0.106356, 0.285445, 0.808436", \
            "0.0301198, 0.0506661, 0.111728, 0.287384, 0.808494", \
            "0.0500455, 0.0744638, 0.128411, 0.293765, 0.811147");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0464827, 0.11506, 0.311339, 0.830315, 2.31993", \
            "0.045599, 0.113712, 0.31034, 0.829548, 2.31941", \
            "0.0442764, 0.111045, 0.308149, 0.827863, 2.31809", \
            "0.0451874, 0.110639, 0.307413, 0.827728, 2.31881", \
            "0.0529798, 0.116971, 0.312881, 0.833249, 2.32517");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0769023, 0.0171698, -0.175537, -0.693131, -2.1833", \
            "0.0759983, 0.0161366, -0.176424, -0.694357, -2.18455", \
            "0.074993, 0.0143186, -0.177665, -0.695182, -2.18515", \
            "0.0765373, 0.0142124, -0.177523, -0.694365, -2.18392", \
            "0.0853942, 0.0207191, -0.17174, -0.688215, -2.17746");
        }
      }
    }
  }
  /* isolation clamp to 0, enable SLEEP_B active low, on KAPWR; 3.840 x 3.330 um */
  cell ("sky130_icary_sc_hsr__iso0n_1") {
    area : 12.7872;
    cell_footprint : "sky130_icary_sc_hsr__iso0n";
    cell_leakage_power : 0.00351279;
    is_isolation_cell : "true";
    leakage_power () {
      value : 0.00268762;
      when : "!A&!SLEEP_B";
    }
    leakage_power () {
      value : 0.00292102;
      when : "A&!SLEEP_B";
    }
    leakage_power () {
      value : 0.00286987;
      when : "!A&SLEEP_B";
    }
    leakage_power () {
      value : 0.00557264;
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
      capacitance : 0.0028437;
      rise_capacitance : 0.00286221;
      fall_capacitance : 0.0028252;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("SLEEP_B") {
      direction : input;
      capacitance : 0.00292174;
      rise_capacitance : 0.00292183;
      fall_capacitance : 0.00292166;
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
          values ("0.0748977, 0.110594, 0.217643, 0.498316, 1.12913", \
            "0.0841544, 0.119779, 0.226856, 0.507818, 1.13881", \
            "0.111887, 0.147783, 0.254932, 0.536182, 1.16727", \
            "0.15434, 0.192345, 0.300226, 0.582112, 1.21341", \
            "0.17162, 0.218804, 0.329099, 0.610888, 1.24303");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0792138, 0.099374, 0.148571, 0.269434, 0.539592", \
            "0.0920403, 0.112183, 0.16142, 0.282435, 0.553144", \
            "0.142303, 0.162416, 0.211803, 0.33302, 0.603908", \
            "0.26193, 0.28662, 0.33936, 0.461825, 0.732817", \
            "0.474862, 0.510466, 0.573768, 0.698789, 0.970469");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0278064, 0.0710638, 0.220936, 0.62423, 1.53182", \
            "0.0278097, 0.0710701, 0.22094, 0.624234, 1.53181", \
            "0.0290284, 0.0717167, 0.220974, 0.624234, 1.53181", \
            "0.034615, 0.074959, 0.222217, 0.62468, 1.53181", \
            "0.0508072, 0.0871262, 0.224867, 0.62551, 1.53274");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0176554, 0.0351833, 0.0918748, 0.249592, 0.609127", \
            "0.0176383, 0.0351841, 0.0918724, 0.249581, 0.609133", \
            "0.0179749, 0.0353547, 0.0919064, 0.249585, 0.609132", \
            "0.0267841, 0.0426638, 0.0959957, 0.250967, 0.609235", \
            "0.0439092, 0.0618308, 0.109025, 0.255098, 0.611635");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00782793, 0.0155486, 0.040216, 0.105133, 0.250803", \
            "0.00755676, 0.0152575, 0.0399308, 0.104816, 0.250639", \
            "0.00714206, 0.0147521, 0.0394312, 0.104438, 0.250267", \
            "0.00698175, 0.0144761, 0.0391167, 0.1042, 0.250121", \
            "0.00792621, 0.0152935, 0.039823, 0.104913, 0.250925");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0187447, 0.011902, -0.012105, -0.076754, -0.222534", \
            "0.0184624, 0.0116071, -0.0123901, -0.0770836, -0.222832", \
            "0.0181597, 0.0112306, -0.0127141, -0.077339, -0.223044", \
            "0.0183674, 0.0113134, -0.0126198, -0.0771628, -0.222819", \
            "0.0200905, 0.0128749, -0.0111483, -0.0756612, -0.221282");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0693921, 0.105178, 0.212116, 0.492705, 1.12331", \
            "0.0791738, 0.114736, 0.221739, 0.502631, 1.13353", \
            "0.109522, 0.145532, 0.252672, 0.53403, 1.16519", \
            "0.148867, 0.186233, 0.2941, 0.576582, 1.20796", \
            "0.159435, 0.205619, 0.314592, 0.596528, 1.2295");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.068612, 0.0883168, 0.136949, 0.257437, 0.527747", \
            "0.0809145, 0.100577, 0.149256, 0.269944, 0.540501", \
            "0.129672, 0.149654, 0.198655, 0.319568, 0.59026", \
            "0.235741, 0.261371, 0.314701, 0.437263, 0.70799", \
            "0.425681, 0.462498, 0.52814, 0.653765, 0.925233");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0277532, 0.0710271, 0.220938, 0.624219, 1.53181", \
            "0.0277149, 0.0710462, 0.220939, 0.624224, 1.53182", \
            "0.029227, 0.0720751, 0.220994, 0.624224, 1.53181", \
            "0.0350303, 0.0747977, 0.222909, 0.625231, 1.53182", \
            "0.0516861, 0.0864406, 0.224499, 0.626265, 1.5337");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0167624, 0.0343688, 0.0912741, 0.24919, 0.608859", \
            "0.0167683, 0.0343824, 0.091271, 0.249167, 0.608855", \
            "0.0179984, 0.0350205, 0.091428, 0.249216, 0.608849", \
            "0.02773, 0.0439738, 0.0966432, 0.251015, 0.608991", \
            "0.044519, 0.0644372, 0.111913, 0.255865, 0.611649");
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0078057, 0.0155565, 0.0401859, 0.105102, 0.250781", \
            "0.00749293, 0.0151846, 0.0398378, 0.104765, 0.250562", \
            "0.00702893, 0.0145985, 0.0392695, 0.10429, 0.250151", \
            "0.00714038, 0.0145949, 0.0392018, 0.104294, 0.25024", \
            "0.00882018, 0.0161566, 0.0406507, 0.105727, 0.25175");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0158032, 0.00894802, -0.0151614, -0.0799047, -0.225666", \
            "0.0153628, 0.00848655, -0.0156031, -0.0803733, -0.226157", \
            "0.0148957, 0.00796536, -0.0160237, -0.0806986, -0.226451", \
            "0.0150823, 0.00804285, -0.0159065, -0.0804943, -0.226196", \
            "0.0168408, 0.00964771, -0.0143635, -0.0788985, -0.224555");
        }
      }
    }
  }
  /* isolation clamp to 1, enable SLEEP active high, on KAPWR; 3.840 x 3.330 um */
  cell ("sky130_icary_sc_hsr__iso1p_1") {
    area : 12.7872;
    cell_footprint : "sky130_icary_sc_hsr__iso1p";
    cell_leakage_power : 0.0023478;
    is_isolation_cell : "true";
    leakage_power () {
      value : 0.00317682;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      value : 0.000391113;
      when : "A&!SLEEP";
    }
    leakage_power () {
      value : 0.00291463;
      when : "!A&SLEEP";
    }
    leakage_power () {
      value : 0.00290864;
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
      capacitance : 0.00285369;
      rise_capacitance : 0.00285389;
      fall_capacitance : 0.00285349;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.00292109;
      rise_capacitance : 0.00292111;
      fall_capacitance : 0.00292108;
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
          values ("0.0588459, 0.0932906, 0.200113, 0.480864, 1.11173", \
            "0.0699057, 0.104136, 0.211044, 0.492149, 1.12325", \
            "0.102437, 0.136652, 0.243631, 0.52513, 1.15641", \
            "0.144836, 0.179941, 0.286987, 0.569004, 1.20054", \
            "0.160267, 0.20202, 0.309335, 0.591086, 1.22331");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.124102, 0.150301, 0.207682, 0.332709, 0.603034", \
            "0.135723, 0.161845, 0.219227, 0.344273, 0.615421", \
            "0.178598, 0.204621, 0.262031, 0.38726, 0.658639", \
            "0.290091, 0.319243, 0.380304, 0.507411, 0.778935", \
            "0.503685, 0.541938, 0.614846, 0.749168, 1.02243");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0251622, 0.0696358, 0.220615, 0.623934, 1.53148", \
            "0.0251264, 0.0696304, 0.220612, 0.623935, 1.53148", \
            "0.0261587, 0.0700467, 0.220617, 0.623928, 1.53147", \
            "0.0309594, 0.0717825, 0.221466, 0.624383, 1.53151", \
            "0.0448204, 0.0801002, 0.222577, 0.625149, 1.53238");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0247274, 0.0446796, 0.101648, 0.254041, 0.610449", \
            "0.0247345, 0.044696, 0.101654, 0.254043, 0.610453", \
            "0.0247879, 0.0447693, 0.101683, 0.254012, 0.610447", \
            "0.0302563, 0.0505088, 0.106472, 0.255962, 0.610634", \
            "0.0448462, 0.0679537, 0.123051, 0.265512, 0.614574");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00924345, 0.016994, 0.0416329, 0.106578, 0.252385", \
            "0.009027, 0.0167206, 0.0413881, 0.106357, 0.252162", \
            "0.00863222, 0.0162198, 0.0409061, 0.105953, 0.251899", \
            "0.00861334, 0.0160952, 0.0407142, 0.105826, 0.251804", \
            "0.00998431, 0.0173524, 0.0418666, 0.106949, 0.252992");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.018166, 0.0112981, -0.0126482, -0.0772902, -0.223054", \
            "0.0178819, 0.0109966, -0.0129528, -0.0776228, -0.223381", \
            "0.0176693, 0.0107388, -0.013205, -0.0778406, -0.223559", \
            "0.0175541, 0.0105158, -0.0134183, -0.0779954, -0.223683", \
            "0.0183191, 0.0111202, -0.0128952, -0.0774315, -0.223096");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0538504, 0.0881771, 0.194529, 0.47487, 1.10581", \
            "0.0648318, 0.098877, 0.205524, 0.486307, 1.11713", \
            "0.0928561, 0.127027, 0.23392, 0.515208, 1.14628", \
            "0.12488, 0.160341, 0.267271, 0.549186, 1.18052", \
            "0.121565, 0.165975, 0.27374, 0.555318, 1.18739");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.110691, 0.136755, 0.193826, 0.318482, 0.58862", \
            "0.12018, 0.146148, 0.203213, 0.327889, 0.59871", \
            "0.165554, 0.191369, 0.248495, 0.37337, 0.644413", \
            "0.286709, 0.316384, 0.376927, 0.504263, 0.775429", \
            "0.502605, 0.543576, 0.615747, 0.747419, 1.02096");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0246089, 0.0692125, 0.220329, 0.623714, 1.53129", \
            "0.0246245, 0.0692134, 0.22033, 0.623714, 1.53129", \
            "0.0261729, 0.0699143, 0.220344, 0.623713, 1.53129", \
            "0.0323071, 0.0720723, 0.221294, 0.624223, 1.53129", \
            "0.0488702, 0.0833334, 0.22291, 0.624986, 1.53223");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0247263, 0.0446755, 0.101651, 0.254043, 0.610464", \
            "0.024729, 0.0446829, 0.101658, 0.254024, 0.610456", \
            "0.0247551, 0.0447887, 0.101693, 0.254011, 0.610462", \
            "0.0333496, 0.0517099, 0.106993, 0.256708, 0.610704", \
            "0.0512164, 0.0729854, 0.122216, 0.26396, 0.616341");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00779078, 0.0155806, 0.0401258, 0.10501, 0.250771", \
            "0.00754925, 0.0152635, 0.0398885, 0.104769, 0.250477", \
            "0.00697565, 0.0145753, 0.0392546, 0.104281, 0.250034", \
            "0.00692068, 0.0143993, 0.0390227, 0.104112, 0.250051", \
            "0.00848057, 0.0158348, 0.0403466, 0.105428, 0.251447");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0158975, 0.00902016, -0.0149619, -0.0796341, -0.225444", \
            "0.0155266, 0.00863392, -0.0153478, -0.0800427, -0.225817", \
            "0.015294, 0.00832765, -0.0156312, -0.0802754, -0.226004", \
            "0.015534, 0.00844294, -0.0155134, -0.080077, -0.22576", \
            "0.0171754, 0.00992196, -0.0141251, -0.0786564, -0.224302");
        }
      }
    }
  }
  /* tie high on KAPWR; 2.880 x 3.330 um */
  cell ("sky130_icary_sc_hsr__tiehi_1") {
    area : 9.5904;
    cell_footprint : "sky130_icary_sc_hsr__tiehi";
    cell_leakage_power : 1.56125e-08;
    dont_use : true;
    leakage_power () {
      value : 1.56125e-08;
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
    cell_leakage_power : 6.08888e-08;
    dont_use : true;
    leakage_power () {
      value : 6.08888e-08;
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
    cell_leakage_power : 0.0106097;
    dont_use : true;
    switch_cell_type : coarse_grain;
    leakage_power () {
      value : 0.0106097;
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
      capacitance : 0.00551325;
      rise_capacitance : 0.00551665;
      fall_capacitance : 0.00550986;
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
    cell_leakage_power : 0.0212209;
    dont_use : true;
    switch_cell_type : coarse_grain;
    leakage_power () {
      value : 0.0212209;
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
      capacitance : 0.0108388;
      rise_capacitance : 0.0108452;
      fall_capacitance : 0.0108324;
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
    cell_leakage_power : 0.0424501;
    dont_use : true;
    switch_cell_type : coarse_grain;
    leakage_power () {
      value : 0.0424501;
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
      capacitance : 0.0214885;
      rise_capacitance : 0.0215021;
      fall_capacitance : 0.0214749;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      switch_pin : true;
    }
  }
}
