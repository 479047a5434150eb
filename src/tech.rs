//! IHP SG13G2 technology constants

/// Length in database units of 1 nm.
pub type Nm = i64;

/// Manufacturing grid (grid).
pub const GRID: Nm = 5;

/// Kit layers that the generators draw on.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    PSd,
    SalBlock,
    ExtBlock,
    PolyRes,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    TopVia1,
    TopMetal1,
    TopVia2,
    TopMetal2,
    Mim,
    Vmim,
    Ind,
    Text,
    NWell,
}

impl Layer {
    pub const ALL: [Layer; 25] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::PSd,
        Layer::SalBlock,
        Layer::ExtBlock,
        Layer::PolyRes,
        Layer::Metal1,
        Layer::Via1,
        Layer::Metal2,
        Layer::Via2,
        Layer::Metal3,
        Layer::Via3,
        Layer::Metal4,
        Layer::Via4,
        Layer::Metal5,
        Layer::TopVia1,
        Layer::TopMetal1,
        Layer::TopVia2,
        Layer::TopMetal2,
        Layer::Mim,
        Layer::Vmim,
        Layer::Ind,
        Layer::Text,
        Layer::NWell,
    ];

    /// Name in the kit's layer properties and LEF.
    pub fn name(self) -> &'static str {
        match self {
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::PSd => "pSD",
            Layer::SalBlock => "SalBlock",
            Layer::ExtBlock => "EXTBlock",
            Layer::PolyRes => "PolyRes",
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::Via2 => "Via2",
            Layer::Metal3 => "Metal3",
            Layer::Via3 => "Via3",
            Layer::Metal4 => "Metal4",
            Layer::Via4 => "Via4",
            Layer::Metal5 => "Metal5",
            Layer::TopVia1 => "TopVia1",
            Layer::TopMetal1 => "TopMetal1",
            Layer::TopVia2 => "TopVia2",
            Layer::TopMetal2 => "TopMetal2",
            Layer::Mim => "MIM",
            Layer::Vmim => "Vmim",
            Layer::Ind => "IND",
            Layer::Text => "TEXT",
            Layer::NWell => "NWell",
        }
    }

    /// GDS layer number of the drawing purpose.
    pub fn number(self) -> i16 {
        match self {
            Layer::Activ => 1,
            Layer::GatPoly => 5,
            Layer::Cont => 6,
            Layer::PSd => 14,
            Layer::SalBlock => 28,
            Layer::ExtBlock => 111,
            Layer::PolyRes => 128,
            Layer::Metal1 => 8,
            Layer::Via1 => 19,
            Layer::Metal2 => 10,
            Layer::Via2 => 29,
            Layer::Metal3 => 30,
            Layer::Via3 => 49,
            Layer::Metal4 => 50,
            Layer::Via4 => 66,
            Layer::Metal5 => 67,
            Layer::TopVia1 => 125,
            Layer::TopMetal1 => 126,
            Layer::TopVia2 => 133,
            Layer::TopMetal2 => 134,
            Layer::Mim => 36,
            Layer::Vmim => 129,
            Layer::Ind => 27,
            Layer::Text => 63,
            Layer::NWell => 31,
        }
    }

    /// True for the routing metals, which carry pins and obstructions.
    pub fn is_metal(self) -> bool {
        matches!(
            self,
            Layer::Metal1
                | Layer::Metal2
                | Layer::Metal3
                | Layer::Metal4
                | Layer::Metal5
                | Layer::TopMetal1
                | Layer::TopMetal2
        )
    }
}

/// GDS datatypes of the purposes used.
pub mod purpose {
    pub const DRAWING: i16 = 0;
    pub const PIN: i16 = 2;
    pub const TEXT: i16 = 25;
}

/// A design rule that a generator draws against, named as in the kit's rule values (sg13g2_tech_default.json).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub value: Nm,
}

macro_rules! rules {
    ($($constant:ident = $name:literal, $value:literal;)*) => {
        $(pub const $constant: Rule = Rule { name: $name, value: $value };)*
        /// Every rule above, for the test that holds them to the kit.
        pub const RULES: &[Rule] = &[$($constant),*];
    };
}

// Rules the generators draw against or check their spacings with
rules! {
    ACT_B = "Act_b", 210;
    ACT_C = "Act_c", 230;
    GAT_A1 = "Gat_a1", 130;
    GAT_C = "Gat_c", 180;
    GAT_D = "Gat_d", 70;
    CNT_A = "Cnt_a", 160;
    CNT_B = "Cnt_b", 180;
    CNT_C = "Cnt_c", 70;
    CNT_D = "Cnt_d", 70;
    CNT_E = "Cnt_e", 140;
    CNT_F = "Cnt_f", 110;
    CNT_B1 = "Cnt_b1", 200;
    PSD_C1 = "pSD_c1", 30;
    PSD_D = "pSD_d", 180;
    RPPD_A = "Rppd_a", 500;
    RPPD_B = "Rppd_b", 180;
    RPPD_C = "Rppd_c", 200;
    RPPD_D = "Rppd_d", 180;
    SAL_C = "Sal_c", 200;
    EXTB_C = "EXTB_c", 310;
    M1_C1 = "M1_c1", 50;
    M1_D = "M1_d", 90;
    M1_E = "M1_e", 220;
    V1_A = "V1_a", 190;
    V1_B = "V1_b", 220;
    V1_C1 = "V1_c1", 50;
    V1_B1 = "V1_b1", 290;
    VN_A = "Vn_a", 190;
    VN_B = "Vn_b", 220;
    VN_B1 = "Vn_b1", 290;
    VN_C1 = "Vn_c1", 50;
    M1_A = "M1_a", 160;
    M1_B = "M1_b", 180;
    TM1_A = "TM1_a", 1640;
    TM1_B = "TM1_b", 1640;
    TV2_A = "TV2_a", 900;
    TV2_B = "TV2_b", 1060;
    TV2_C = "TV2_c", 500;
    TV2_D = "TV2_d", 500;
    TM2_A = "TM2_a", 2000;
    TM2_B = "TM2_b", 2000;
    TV1_A = "TV1_a", 420;
    TV1_D = "TV1_d", 420;
    MIM_A = "Mim_a", 1140;
    MIM_B = "Mim_b", 600;
    MIM_C = "Mim_c", 600;
    MIM_D = "Mim_d", 360;

    // Gate driver: the PMOS in its NWell and pSD, the taps, and the gates' length and spacing
    GAT_A2 = "Gat_a2", 130;
    NW_C = "NW_c", 310;
    NW_D = "NW_d", 310;
    NW_E = "NW_e", 240;
    PSD_B = "pSD_b", 310;
    PSD_C = "pSD_c", 180;
    PSD_D1 = "pSD_d1", 30;
    PSD_I = "pSD_i", 300;
    PSD_J = "pSD_j", 300;
    GAT_B = "Gat_b", 180;
}

/// Sheet resistance of rppd at the typical corner, ohm per square (cornerRES.lib, rsh_rppd).
pub const RPPD_SHEET_OHM: f64 = 260.0;

/// Sheet resistance of rppd at the low-resistance corner res_bcs.
pub const RPPD_SHEET_BCS_OHM: f64 = 234.0;

/// Head resistance of rppd per end, times width, ohm metre (resistors_mod.lib, rzspec).
pub const RPPD_HEAD_OHM_M: f64 = 35e-6;

/// Width bias of rppd in the model, metre (resistors_mod.lib, weff = w + 0.006u).
pub const RPPD_WIDTH_BIAS_M: f64 = 0.006e-6;

/// Sheet resistance of Metal2 to Metal5 at 27 C, ohm per square.
pub const METAL_THIN_SHEET_OHM: f64 = 0.088;

/// Sheet resistance of TopMetal1 and TopMetal2 at 27 C, ohm per square (sg13g2_typ.itf, RPSQ).
pub const TOP_METAL1_SHEET_OHM: f64 = 0.018;
pub const TOP_METAL2_SHEET_OHM: f64 = 0.011;

/// Resistance of one TopVia2 cut, ohm (sg13g2_typ.itf, RPV).
pub const TOP_VIA2_OHM: f64 = 1.1;

/// Thickness of TopMetal2, metre (sg13g2_typ.itf).
pub const TOP_METAL2_THICKNESS_M: f64 = 3.0e-6;

/// Thickness of TopMetal1, metre (sg13g2_typ.itf).
pub const TOP_METAL1_THICKNESS_M: f64 = 2.0e-6;

/// Bottoms of TopMetal1 and TopMetal2 above the silicon surface, metre (sg13g2_typ.itf, stacked from Activ up).
pub const TOP_METAL1_BOTTOM_M: f64 = 6.43e-6;
pub const TOP_METAL2_BOTTOM_M: f64 = 11.23e-6;

/// Linear and quadratic temperature coefficients of the kit's extracted aluminium wiring (resistors_mod.lib, Rparasitic).
pub const METAL_TC1: f64 = 0.00353;
pub const METAL_TC2: f64 = 0.0;

/// Oxide from the top of Metal1 to the bottom of TopMetal2, and from TopMetal1 to TopMetal2, metre (sg13g2_typ.itf).
pub const METAL1_TO_TOP_METAL2_M: f64 = 9.73e-6;
pub const TOP_METAL1_TO_TOP_METAL2_M: f64 = 2.8e-6;

/// Capacitance of cap_cmim per area, F/m2, and per perimeter, F/m (cornerCAP.lib cap_typ, capacitors_mod.lib CJSW).
pub const MIM_AREA_F_M2: f64 = 1.5e-3;
pub const MIM_PERIMETER_F_M: f64 = 40e-12;

/// Largest area of one MIM device, um2 (MIM.g).
pub const MIM_LARGEST_UM2: i64 = 5_625;

/// Relative permittivity of the inter-metal oxide (sg13g2_typ.itf).
pub const OXIDE_PERMITTIVITY: f64 = 4.1;

/// Snap a length up to the manufacturing grid.
pub fn snap_up(value: Nm) -> Nm {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

/// Snap a length down to the manufacturing grid.
pub fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}
