/* pileguard_tt_025C_1v28: written by pileguard lib from its own ngspice runs (configs/default.toml, configuration sha256 8efe63c954902d1466247cdfc8752c22cdc8a87e34af7fddef7eb759aca3a121).
   Do not edit; run make lib. */
library ("pileguard_tt_025C_1v28") {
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
  nom_voltage : 1.28;
  operating_conditions ("tt_025C_1v28") {
    process : 1;
    temperature : 25;
    voltage : 1.28;
  }
  default_operating_conditions : "tt_025C_1v28";
  voltage_map ("VPWR", 1.28);
  voltage_map ("VPB", 1.28);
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
    cell_leakage_power : 6.741e-05;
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
      value : 0.000100301;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 3.45191e-05;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00185825;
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
    cell_leakage_power : 7.8017e-05;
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
      value : 3.79186e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 0.000100309;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 0.000104776;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 6.90648e-05;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00185644;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00180688;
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
    cell_leakage_power : 7.48697e-05;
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
      value : 3.62299e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&!C&D";
      value : 3.64464e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C&!D";
      value : 3.69682e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C&D";
      value : 3.79274e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C&!D";
      value : 4.67626e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C&D";
      value : 4.78195e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C&!D";
      value : 5.49039e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C&D";
      value : 0.000100433;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C&!D";
      value : 6.01685e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C&D";
      value : 6.14808e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C&!D";
      value : 6.94256e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C&D";
      value : 0.000104851;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C&!D";
      value : 8.67084e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C&D";
      value : 0.000127749;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C&!D";
      value : 0.000151947;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C&D";
      value : 0.000138094;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00185648;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00180409;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.00179921;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.00179483;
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
    cell_leakage_power : 7.33748e-05;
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
      value : 0.000300888;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 3.46168e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 4.13136e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C";
      value : 3.40128e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 6.67211e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C";
      value : 3.42937e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C";
      value : 4.10394e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C";
      value : 3.41127e-05;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00181046;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00181522;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.00185668;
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
    cell_leakage_power : 9.2326e-05;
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
      value : 0.000138209;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 3.45057e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 0.000200696;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 3.46079e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 0.000205124;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 3.45435e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 5.67324e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 3.41893e-05;
      related_pg_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.00181653;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00176264;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.00185725;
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
    cell_leakage_power : 8.80733e-05;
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
      value : 3.69949e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&C1";
      value : 6.92268e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&!C1";
      value : 5.47995e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&C1";
      value : 0.000201675;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&!C1";
      value : 3.8024e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&C1";
      value : 0.000104887;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&!C1";
      value : 0.000100374;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&C1";
      value : 0.000103583;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&!C1";
      value : 3.80063e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&C1";
      value : 0.000104856;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&!C1";
      value : 0.000100395;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&C1";
      value : 0.000110337;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&!C1";
      value : 3.78797e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&C1";
      value : 0.000104762;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&!C1";
      value : 0.000100346;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&C1";
      value : 0.000103025;
      related_pg_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.00175609;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00179699;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.00180429;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C1") {
      direction : "input";
      capacitance : 0.00185705;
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
