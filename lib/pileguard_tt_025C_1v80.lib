/* pileguard_tt_025C_1v80: written by pileguard lib from its own ngspice runs (configs/default.toml, configuration sha256 0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1).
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
    cell_leakage_power : 0.00145636;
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
      value : 0.000204958;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.00270777;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00205544;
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
    cell_leakage_power : 0.00144829;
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
      value : 1.75937e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 0.000204895;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00015711;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 0.00541354;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00205481;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0020124;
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
    cell_leakage_power : 0.00072847;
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
      value : 7.79689e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&!C&D";
      value : 1.02153e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C&!D";
      value : 1.03761e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C&D";
      value : 1.79544e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C&!D";
      value : 1.09022e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C&D";
      value : 1.85742e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C&!D";
      value : 1.91893e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C&D";
      value : 0.000205134;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C&!D";
      value : 1.08616e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C&D";
      value : 1.8262e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C&!D";
      value : 1.88178e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C&D";
      value : 0.000157449;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C&!D";
      value : 1.89224e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C&D";
      value : 0.000152781;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C&!D";
      value : 0.000151138;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C&D";
      value : 0.0108272;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00205562;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00201465;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.00201017;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.00200788;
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
    cell_leakage_power : 0.00147138;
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
      value : 0.00061328;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.00270785;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.000125623;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.00270091;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 9.98654e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.00270113;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.000121913;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.00270049;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00202216;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00202818;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.0020536;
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
    cell_leakage_power : 0.00150419;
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
      value : 0.000221204;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 0.0027077;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 0.000408506;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 0.00270776;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 0.000360765;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 0.00270774;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 0.000217933;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 0.0027019;
      related_pg_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.00202114;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00198213;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.00205144;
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
    cell_leakage_power : 0.00145627;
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
      value : 1.32831e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&C1";
      value : 3.16996e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&!C1";
      value : 3.28893e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&C1";
      value : 0.000298669;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&!C1";
      value : 1.84758e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&C1";
      value : 0.000157953;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&!C1";
      value : 0.000205912;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&C1";
      value : 0.00812197;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&!C1";
      value : 1.85336e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&C1";
      value : 0.00015798;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&!C1";
      value : 0.000205956;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&C1";
      value : 0.0055397;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&!C1";
      value : 1.85133e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&C1";
      value : 0.00015795;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&!C1";
      value : 0.000206001;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&C1";
      value : 0.00811486;
      related_pg_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.00197665;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00200678;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.00201447;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C1") {
      direction : "input";
      capacitance : 0.00205568;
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
