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
      capacitance : 0.00315267;
      rise_capacitance : 0.00315276;
      fall_capacitance : 0.00315258;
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
          values ("0.0558725, 0.0940394, 0.201762, 0.484949, 1.29899", \
            "0.0668379, 0.104772, 0.212639, 0.496314, 1.31048", \
            "0.0994593, 0.137728, 0.245707, 0.529823, 1.34419", \
            "0.142113, 0.183762, 0.29194, 0.57645, 1.39101", \
            "0.157081, 0.212226, 0.322182, 0.606102, 1.42118");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0802064, 0.105541, 0.157241, 0.279186, 0.626595", \
            "0.0928574, 0.118138, 0.169891, 0.291981, 0.639845", \
            "0.143177, 0.168384, 0.220298, 0.342629, 0.6906", \
            "0.263963, 0.296213, 0.352506, 0.476226, 0.824053", \
            "0.479125, 0.525683, 0.596367, 0.724669, 1.0731");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0192732, 0.0665255, 0.220594, 0.632945, 1.81837", \
            "0.0192758, 0.0665368, 0.220594, 0.632925, 1.81837", \
            "0.021159, 0.0672707, 0.220612, 0.632947, 1.81836", \
            "0.0293567, 0.070884, 0.221708, 0.633371, 1.81837", \
            "0.0468158, 0.0853559, 0.224441, 0.634318, 1.81913");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0173298, 0.0369433, 0.0939751, 0.252366, 0.717562", \
            "0.017337, 0.0369567, 0.0939617, 0.252363, 0.717582", \
            "0.0175931, 0.0371704, 0.0940218, 0.252373, 0.717581", \
            "0.0280796, 0.0467117, 0.0995423, 0.254015, 0.7176", \
            "0.0467757, 0.0706657, 0.118449, 0.261289, 0.720116");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0127346, 0.0292036, 0.078404, 0.208213, 0.580846", \
            "0.0124817, 0.0288232, 0.0781018, 0.208019, 0.58064", \
            "0.0119733, 0.0280181, 0.0773638, 0.207425, 0.580183", \
            "0.0120536, 0.0277958, 0.0770173, 0.207184, 0.580111", \
            "0.0138505, 0.0292702, 0.078241, 0.208379, 0.581467");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.04, 0.12, 0.35");
          values ("0.0201053, 0.00573012, -0.0423623, -0.171762, -0.544403", \
            "0.0197723, 0.00536472, -0.0427045, -0.172167, -0.544725", \
            "0.0194204, 0.00482706, -0.0431206, -0.172472, -0.54497", \
            "0.0196632, 0.00472086, -0.0431854, -0.172351, -0.54474", \
            "0.0216814, 0.00624006, -0.041861, -0.170944, -0.543226");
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
      capacitance : 0.00574689;
      rise_capacitance : 0.00574661;
      fall_capacitance : 0.00574717;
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
          values ("0.0551787, 0.0963907, 0.20734, 0.498858, 1.33697", \
            "0.06603, 0.106959, 0.218107, 0.510114, 1.34835", \
            "0.0970213, 0.138292, 0.249656, 0.542122, 1.3806", \
            "0.136614, 0.180843, 0.292474, 0.585414, 1.42407", \
            "0.146822, 0.204057, 0.317055, 0.609492, 1.44871");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0773194, 0.10386, 0.156833, 0.283047, 0.642045", \
            "0.090016, 0.116503, 0.169524, 0.295707, 0.655218", \
            "0.140278, 0.166703, 0.2199, 0.346328, 0.705941", \
            "0.257919, 0.291219, 0.348403, 0.476215, 0.835699", \
            "0.46836, 0.515867, 0.585888, 0.71729, 1.07744");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0193078, 0.06987, 0.229316, 0.656066, 1.88301", \
            "0.0192836, 0.069881, 0.229317, 0.656074, 1.883", \
            "0.0211302, 0.0706492, 0.22934, 0.656077, 1.88301", \
            "0.0290868, 0.0739528, 0.230516, 0.656524, 1.883", \
            "0.0465134, 0.0872563, 0.233036, 0.657494, 1.8838");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0173162, 0.038312, 0.0988795, 0.266002, 0.755034", \
            "0.0172983, 0.0383139, 0.0988698, 0.265991, 0.755039", \
            "0.017734, 0.0385358, 0.0989213, 0.265973, 0.755039", \
            "0.0284569, 0.0477834, 0.104168, 0.267684, 0.755051", \
            "0.0473788, 0.0713651, 0.1213, 0.274044, 0.757602");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0238016, 0.0577235, 0.155977, 0.415577, 1.16064", \
            "0.0233253, 0.0569502, 0.155401, 0.415125, 1.16026", \
            "0.0224456, 0.0554287, 0.15408, 0.414104, 1.15947", \
            "0.0227407, 0.0550816, 0.153529, 0.413804, 1.15954", \
            "0.0265014, 0.0581531, 0.15613, 0.416392, 1.16249");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.02, 0.08, 0.24, 0.7");
          values ("0.0387124, 0.00928224, -0.0870005, -0.345764, -1.09103", \
            "0.0381676, 0.00865026, -0.0875671, -0.34652, -1.09165", \
            "0.0375381, 0.00762894, -0.0883058, -0.347045, -1.09204", \
            "0.0381389, 0.00747936, -0.0883386, -0.346708, -1.0915", \
            "0.0423162, 0.0106184, -0.0855727, -0.343757, -1.08835");
        }
      }
    }
  }
  /* always-on buffer on KAPWR; 7.200 x 3.330 um */
  cell ("sky130_icary_sc_hsr__bufkapwr_8") {
    area : 23.976;
    cell_footprint : "sky130_icary_sc_hsr__bufkapwr";
    cell_leakage_power : 0.0174905;
    always_on : "true";
    leakage_power () {
      value : 0.02227;
      when : "!A";
    }
    leakage_power () {
      value : 0.012711;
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
      capacitance : 0.0109486;
      rise_capacitance : 0.0109489;
      fall_capacitance : 0.0109482;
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
          values ("0.0609907, 0.105601, 0.219727, 0.518473, 1.37651", \
            "0.0712815, 0.115691, 0.229991, 0.52897, 1.38721", \
            "0.101561, 0.14642, 0.26106, 0.560546, 1.41901", \
            "0.141737, 0.189416, 0.304617, 0.60469, 1.46331", \
            "0.153865, 0.214036, 0.330767, 0.630443, 1.48973");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0819628, 0.110738, 0.16584, 0.29635, 0.667175", \
            "0.0942314, 0.122972, 0.178133, 0.308526, 0.679371", \
            "0.144131, 0.172858, 0.22828, 0.358982, 0.729965", \
            "0.262309, 0.2976, 0.356981, 0.48927, 0.860243", \
            "0.4751, 0.524394, 0.596069, 0.731977, 1.10382");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0205037, 0.0739145, 0.239158, 0.681567, 1.95363", \
            "0.0204727, 0.0739385, 0.239164, 0.681554, 1.95362", \
            "0.0222678, 0.0748339, 0.239217, 0.681573, 1.95363", \
            "0.0298717, 0.078227, 0.240604, 0.682088, 1.95362", \
            "0.0477237, 0.090991, 0.24323, 0.683117, 1.95451");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0185616, 0.04117, 0.10624, 0.285428, 0.808442", \
            "0.018567, 0.0411927, 0.106241, 0.285425, 0.808427", \
            "0.0189939, 0.0414898, 0.10639, 0.285468, 0.80843", \
            "0.0301106, 0.0506711, 0.111739, 0.287387, 0.808489", \
            "0.05004, 0.0744903, 0.128463, 0.293807, 0.811147");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0463154, 0.114869, 0.311177, 0.830137, 2.3198", \
            "0.0454433, 0.113557, 0.310189, 0.82939, 2.31925", \
            "0.0441313, 0.110901, 0.308005, 0.827712, 2.31795", \
            "0.0450481, 0.110498, 0.307271, 0.827586, 2.31867", \
            "0.0528442, 0.116833, 0.312739, 0.83311, 2.32504");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.04, 0.16, 0.48, 1.4");
          values ("0.0770854, 0.0173444, -0.175354, -0.693019, -2.18305", \
            "0.07619, 0.016319, -0.176236, -0.694165, -2.18436", \
            "0.0751824, 0.014508, -0.177473, -0.694986, -2.18495", \
            "0.0767288, 0.0144121, -0.177329, -0.694165, -2.18372", \
            "0.0855927, 0.0209156, -0.171536, -0.688017, -2.17727");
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
      capacitance : 0.00316494;
      rise_capacitance : 0.00318342;
      fall_capacitance : 0.00314646;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("SLEEP_B") {
      direction : input;
      capacitance : 0.00324457;
      rise_capacitance : 0.00324468;
      fall_capacitance : 0.00324446;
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
          values ("0.0759154, 0.111646, 0.218711, 0.499412, 1.13017", \
            "0.0851582, 0.12082, 0.227916, 0.508884, 1.13988", \
            "0.113018, 0.148946, 0.256105, 0.537359, 1.16846", \
            "0.156066, 0.194131, 0.302036, 0.583925, 1.21522", \
            "0.174512, 0.221745, 0.332114, 0.613901, 1.24605");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0802554, 0.100527, 0.149841, 0.270717, 0.54091", \
            "0.0930713, 0.113327, 0.16268, 0.28372, 0.554423", \
            "0.143345, 0.163568, 0.213066, 0.334307, 0.605194", \
            "0.263613, 0.288427, 0.341317, 0.463808, 0.734807", \
            "0.477598, 0.513387, 0.577015, 0.702196, 0.973879");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0279773, 0.0712137, 0.221038, 0.624314, 1.53191", \
            "0.0279579, 0.0712228, 0.221036, 0.624322, 1.5319", \
            "0.0292193, 0.0718663, 0.221076, 0.624324, 1.5319", \
            "0.0347788, 0.0751375, 0.222323, 0.62477, 1.5319", \
            "0.0509714, 0.0873362, 0.225008, 0.625592, 1.53283");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0178558, 0.0353942, 0.0920306, 0.249641, 0.609154", \
            "0.0178689, 0.0353999, 0.0920308, 0.249617, 0.609165", \
            "0.0180922, 0.0355687, 0.0920619, 0.249646, 0.609163", \
            "0.0269556, 0.0428891, 0.0961817, 0.251013, 0.609272", \
            "0.0441491, 0.0621907, 0.10943, 0.255265, 0.611657");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00771691, 0.0154328, 0.0401038, 0.105023, 0.250697", \
            "0.00744982, 0.0151468, 0.0398218, 0.10471, 0.250528", \
            "0.0070364, 0.0146448, 0.0393235, 0.104332, 0.250157", \
            "0.00687361, 0.0143665, 0.0390058, 0.10409, 0.250013", \
            "0.00780908, 0.0151756, 0.0397035, 0.104792, 0.250807");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0191531, 0.0123089, -0.0116946, -0.0763459, -0.222118", \
            "0.0188739, 0.0120157, -0.0119774, -0.0766703, -0.222418", \
            "0.0185722, 0.0116433, -0.0123017, -0.0769266, -0.222634", \
            "0.018779, 0.0117225, -0.0122108, -0.0767542, -0.222408", \
            "0.0204957, 0.0132793, -0.0107456, -0.0752582, -0.220879");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0703706, 0.106183, 0.213096, 0.493663, 1.12424", \
            "0.0801372, 0.115738, 0.222724, 0.503581, 1.13445", \
            "0.110761, 0.146789, 0.253925, 0.535264, 1.16641", \
            "0.150893, 0.188339, 0.296212, 0.578656, 1.21003", \
            "0.16269, 0.209021, 0.318086, 0.600003, 1.23294");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0696973, 0.089496, 0.13823, 0.258723, 0.529059", \
            "0.0819756, 0.101737, 0.150515, 0.271215, 0.54176", \
            "0.130811, 0.150871, 0.199968, 0.320891, 0.591574", \
            "0.237667, 0.263409, 0.316889, 0.439468, 0.710184", \
            "0.42881, 0.465791, 0.531752, 0.657552, 0.929013");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0279144, 0.0711872, 0.221035, 0.624315, 1.5319", \
            "0.027938, 0.0712041, 0.221037, 0.624311, 1.53191", \
            "0.0294179, 0.0722075, 0.221097, 0.624324, 1.5319", \
            "0.0352314, 0.0749829, 0.222979, 0.625285, 1.53191", \
            "0.051926, 0.0867484, 0.224634, 0.626296, 1.53374");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.016941, 0.0345952, 0.0914302, 0.249223, 0.608892", \
            "0.0169371, 0.0346012, 0.0914316, 0.249246, 0.608895", \
            "0.0181801, 0.0351917, 0.0915611, 0.249269, 0.608893", \
            "0.0278939, 0.0441943, 0.0968274, 0.251095, 0.609016", \
            "0.0447452, 0.0647803, 0.112322, 0.25604, 0.611675");
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00764541, 0.0153895, 0.0400117, 0.104918, 0.250596", \
            "0.00733693, 0.0150237, 0.03967, 0.104587, 0.25038", \
            "0.00686646, 0.0144326, 0.0390998, 0.104119, 0.249968", \
            "0.00696719, 0.0144198, 0.0390245, 0.104116, 0.250056", \
            "0.00863408, 0.0159692, 0.0404609, 0.105536, 0.251557");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0162928, 0.00943108, -0.0146882, -0.0794393, -0.225193", \
            "0.0158547, 0.00897343, -0.0151244, -0.0799004, -0.225689", \
            "0.0153844, 0.0084506, -0.015546, -0.0802293, -0.225987", \
            "0.015563, 0.00852035, -0.0154317, -0.0800242, -0.225731", \
            "0.0173126, 0.0101169, -0.0138964, -0.0784336, -0.224094");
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
      capacitance : 0.00317553;
      rise_capacitance : 0.00317574;
      fall_capacitance : 0.00317532;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.00327155;
      rise_capacitance : 0.00327154;
      fall_capacitance : 0.00327155;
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
          values ("0.0594521, 0.0938959, 0.200721, 0.481474, 1.1123", \
            "0.0704935, 0.104726, 0.211634, 0.492738, 1.12385", \
            "0.103211, 0.137423, 0.2444, 0.525899, 1.15718", \
            "0.146061, 0.1812, 0.288241, 0.570257, 1.2018", \
            "0.162242, 0.204076, 0.311423, 0.593173, 1.2254");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.125448, 0.151757, 0.209316, 0.334437, 0.604847", \
            "0.137042, 0.163277, 0.22084, 0.346006, 0.61717", \
            "0.179902, 0.206038, 0.263624, 0.388974, 0.660368", \
            "0.291765, 0.321, 0.382206, 0.509413, 0.780949", \
            "0.506296, 0.544625, 0.61768, 0.752168, 1.02548");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0252829, 0.0697342, 0.220708, 0.624031, 1.53157", \
            "0.0252519, 0.0697242, 0.220705, 0.624032, 1.53158", \
            "0.0262696, 0.0701528, 0.220714, 0.624019, 1.53157", \
            "0.0311255, 0.071919, 0.221563, 0.624474, 1.53161", \
            "0.0450391, 0.0803154, 0.222687, 0.625233, 1.53249");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.024947, 0.0449323, 0.101922, 0.254205, 0.610521", \
            "0.0249501, 0.0449449, 0.101917, 0.254203, 0.610498", \
            "0.0250123, 0.0450305, 0.101948, 0.254196, 0.610519", \
            "0.030435, 0.0507185, 0.106694, 0.256098, 0.610681", \
            "0.0450355, 0.0681649, 0.12331, 0.265714, 0.614624");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00912751, 0.0168755, 0.0415175, 0.106457, 0.25227", \
            "0.00891383, 0.0166063, 0.0412744, 0.106245, 0.252052", \
            "0.00852152, 0.016108, 0.0407941, 0.105844, 0.251789", \
            "0.00850133, 0.0159827, 0.0406003, 0.105712, 0.251689", \
            "0.00986816, 0.0172352, 0.0417481, 0.10683, 0.252873");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0185063, 0.0116352, -0.0123095, -0.0769536, -0.22271", \
            "0.0182225, 0.011336, -0.0126128, -0.0772805, -0.22304", \
            "0.0180086, 0.0110774, -0.012865, -0.0775006, -0.223217", \
            "0.0178949, 0.0108558, -0.0130795, -0.0776558, -0.223343", \
            "0.0186563, 0.0114554, -0.0125602, -0.0770969, -0.222761");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.05448, 0.0887814, 0.195096, 0.475419, 1.10632", \
            "0.0654409, 0.0994688, 0.206081, 0.486848, 1.11766", \
            "0.0936947, 0.127853, 0.234725, 0.515987, 1.14705", \
            "0.126247, 0.161734, 0.268641, 0.55052, 1.18185", \
            "0.123777, 0.168249, 0.276048, 0.557607, 1.18963");
        }
        cell_fall ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.111977, 0.13815, 0.195386, 0.32011, 0.590357", \
            "0.121451, 0.147532, 0.204762, 0.329547, 0.60038", \
            "0.166799, 0.192725, 0.250018, 0.375002, 0.646048", \
            "0.288524, 0.318297, 0.379014, 0.506423, 0.777599", \
            "0.505443, 0.546557, 0.619012, 0.750906, 1.02447");
        }
        rise_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0247454, 0.0693218, 0.220426, 0.62381, 1.53138", \
            "0.024762, 0.0693271, 0.220426, 0.623809, 1.53138", \
            "0.026245, 0.0699992, 0.220442, 0.623808, 1.53138", \
            "0.0324304, 0.0722049, 0.221346, 0.624284, 1.53139", \
            "0.0490443, 0.0835268, 0.223005, 0.625024, 1.53228");
        }
        fall_transition ("del_1_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0249408, 0.0449329, 0.10193, 0.254209, 0.61051", \
            "0.0249443, 0.0449434, 0.101934, 0.254206, 0.610524", \
            "0.0249744, 0.0450445, 0.101967, 0.254202, 0.610508", \
            "0.0335238, 0.0519446, 0.107243, 0.256828, 0.610768", \
            "0.0514405, 0.0733044, 0.122634, 0.264234, 0.616368");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.00773559, 0.0155178, 0.0400531, 0.104926, 0.25069", \
            "0.00749626, 0.0152042, 0.0398209, 0.104695, 0.250405", \
            "0.0069158, 0.0145125, 0.0391883, 0.104206, 0.249962", \
            "0.00685193, 0.0143293, 0.0389502, 0.104038, 0.249973", \
            "0.00840161, 0.015755, 0.0402653, 0.105345, 0.251363");
        }
        fall_power ("power_outputs_5_5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.005, 0.02, 0.06, 0.15");
          values ("0.0162107, 0.00932746, -0.0146638, -0.0793482, -0.225148", \
            "0.0158432, 0.00894262, -0.0150484, -0.0797502, -0.225527", \
            "0.015608, 0.00863725, -0.0153297, -0.0799822, -0.225716", \
            "0.0158394, 0.0087457, -0.0152142, -0.0797828, -0.225471", \
            "0.0174742, 0.010219, -0.0138305, -0.0783643, -0.224013");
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
    cell_leakage_power : 0.0106129;
    dont_use : true;
    switch_cell_type : coarse_grain;
    leakage_power () {
      value : 0.0106129;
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
      capacitance : 0.00574608;
      rise_capacitance : 0.0057495;
      fall_capacitance : 0.00574267;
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
      capacitance : 0.0110716;
      rise_capacitance : 0.0110777;
      fall_capacitance : 0.0110656;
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
      capacitance : 0.0217213;
      rise_capacitance : 0.0217361;
      fall_capacitance : 0.0217066;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      switch_pin : true;
    }
  }
}
