/* pileguard_tt_025C_1v80: written by pileguard lib from its own ngspice runs (configs/default.toml, configuration sha256 8efe63c954902d1466247cdfc8752c22cdc8a87e34af7fddef7eb759aca3a121).
   Do not edit; run make lib. */
library ("pileguard_tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  default_cell_leakage_power : 0;
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    cell_leakage_power : 0.00147311;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A";
      value : 0.000221687;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.00272454;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00205339;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    cell_leakage_power : 0.0014844;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A&!B";
      value : 5.85875e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 0.000221648;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 0.000208249;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 0.00544913;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00205244;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00200889;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__nand4_1") {
    area : 6.256;
    cell_leakage_power : 0.000795306;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&!C&!D";
      value : 5.57741e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&!C&D";
      value : 5.56586e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C&!D";
      value : 5.63362e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C&D";
      value : 5.86437e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C&!D";
      value : 7.49557e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C&D";
      value : 7.75208e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C&!D";
      value : 9.21216e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C&D";
      value : 0.000221513;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C&!D";
      value : 8.9352e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C&D";
      value : 9.16548e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C&!D";
      value : 0.000107862;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C&D";
      value : 0.000208282;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C&!D";
      value : 0.000127245;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C&D";
      value : 0.000238347;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C&!D";
      value : 0.000271617;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C&D";
      value : 0.010898;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00205564;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00201543;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.00201009;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.00200548;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B&C&D)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__nor3_1") {
    area : 5.0048;
    cell_leakage_power : 0.00151011;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.000665312;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.00272455;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.000171596;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.00272284;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.000179453;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.00272366;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.000170603;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.00272288;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00202338;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00202542;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.00205611;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A|B|C)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__a21oi_1") {
    area : 5.0048;
    cell_leakage_power : 0.00154111;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1";
      value : 0.000280466;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 0.00272466;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 0.000443481;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 0.00272455;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 0.000430022;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 0.00272466;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 0.000277548;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 0.00272352;
      related_pg_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.00202681;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00198185;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.0020573;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!((A1&A2)|B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__o211ai_1") {
    area : 7.5072;
    cell_leakage_power : 0.00150539;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&!C1";
      value : 5.65704e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&C1";
      value : 0.00010785;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&!C1";
      value : 9.17407e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&C1";
      value : 0.000400022;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&!C1";
      value : 5.84813e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&C1";
      value : 0.000207888;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&!C1";
      value : 0.000221526;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&C1";
      value : 0.0081734;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&!C1";
      value : 5.86312e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&C1";
      value : 0.00020829;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&!C1";
      value : 0.000221501;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&C1";
      value : 0.00562041;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&!C1";
      value : 5.86531e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&C1";
      value : 0.000208096;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&!C1";
      value : 0.000221503;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&C1";
      value : 0.00817168;
      related_pg_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.00197806;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.0020132;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.00200909;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C1") {
      direction : "input";
      capacitance : 0.00205567;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!((A1|A2)&B1&C1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
