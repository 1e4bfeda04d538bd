//! Double-height template and the kit rules that the model and the drawing share. Lengths in nm.

pub const SITE_W: i64 = 460;
pub const CELL_H: i64 = 5440;
pub const HALF_H: i64 = 2720;
pub const SITE_NAME: &str = "yamuk_double";

// rails, met1
pub const RAIL_HALF: i64 = 240;

// bands of the lower half; the upper half mirrors them about HALF_H
pub const NDIFF_BOTTOM: i64 = 235;
pub const NDIFF_MAX: i64 = 650;
pub const PDIFF_TOP: i64 = 2485;
pub const PDIFF_MAX: i64 = 1000;
pub const NPC_BOTTOM: i64 = 975;
pub const NPC_TOP: i64 = 1345;
pub const NWELL: (i64, i64) = (1305, 4135);
pub const NWELL_OVERHANG: i64 = 190;
pub const HVTP: (i64, i64) = (1250, 4190);
pub const PSDM: (i64, i64) = (1355, 4085);
pub const NSDM_LOWER: (i64, i64) = (-190, 1015);
pub const NSDM_UPPER: (i64, i64) = (4425, 5630);

// kit rules (sky130 KLayout deck names)
pub const GATE_L: i64 = 150; // poly.1a
pub const POLY_SPACE: i64 = 210; // poly.2
pub const POLY_DIFF_SPACE: i64 = 75; // poly.4
pub const POLY_ENDCAP: i64 = 130; // poly.8
pub const DIFF_SPACE: i64 = 270; // difftap.3
pub const LICON: i64 = 170; // licon.1
pub const LICON_SPACE: i64 = 170; // licon.2
pub const DIFF_LICON_ENC: i64 = 40; // licon.5a
pub const DIFF_LICON_ENC2: i64 = 60; // licon.5c, two opposite sides
pub const LICON_GATE: i64 = 55; // licon.11
pub const POLY_LICON_ENC: i64 = 50; // licon.8
pub const POLY_LICON_ENC2: i64 = 80; // licon.8a, two opposite sides
pub const LI_W: i64 = 170; // li.1
pub const LI_SPACE: i64 = 170; // li.3
pub const LI_LICON_ENC2: i64 = 80; // li.5, two opposite sides
pub const MCON: i64 = 170; // ct.1
pub const MCON_SPACE: i64 = 190; // ct.2
pub const M1_W: i64 = 140; // m1.1
pub const M1_SPACE: i64 = 140; // m1.2
pub const M1_AREA_NM2: i64 = 83_000; // m1.6
pub const LI_AREA_NM2: i64 = 56_100; // li.6
pub const M1_MCON_ENC: i64 = 30; // m1.4
pub const M1_MCON_ENC2: i64 = 60; // m1.5, two opposite sides
pub const VIA: i64 = 150; // via.1a
pub const M1_VIA_ENC: i64 = 55; // via.4a
pub const M1_VIA_ENC2: i64 = 85; // via.5a, two opposite sides
pub const NPC_LICON_ENC: i64 = 100; // npc around a poly licon

// column distances, derived from the rules above
pub const CONTACT_TO_GATE: i64 = LICON / 2 + LICON_GATE + GATE_L / 2; // 215
pub const GATE_TO_GATE: i64 = GATE_L + POLY_SPACE; // 360
pub const CONTACT_TO_DIFF_EDGE: i64 = LICON / 2 + DIFF_LICON_ENC; // 125
pub const FIRST_CONTACT: i64 = DIFF_SPACE / 2 + CONTACT_TO_DIFF_EDGE; // 260
pub const BREAK: i64 = 2 * CONTACT_TO_DIFF_EDGE + DIFF_SPACE; // 520 between contact centres

// gate-contact pad in the npc channel: licon with 0.05 of poly at the sides and 0.08 above and below
pub const PAD_W: i64 = LICON + 2 * POLY_LICON_ENC; // 270
pub const PAD_H: i64 = LICON + 2 * POLY_LICON_ENC2; // 330
pub const PAD_SHIFT: i64 = 60;
pub const PAD_LI_W: i64 = LICON + 2 * LI_LICON_ENC2; // 330
pub const PAD_LICON_Y: i64 = (NPC_BOTTOM + NPC_TOP) / 2; // 1160

/// Routing levels, one y a level, lower half first. Levels 6 and 7 lie under the middle rail and
/// carry li1 only. Levels 0, 1, 12 and 13 sit 60 nm below the kit's tracks in the nfet bands so
/// that a wire there keeps li.3 from a gate-contact pad; the others are the kit's tracks.
pub const LEVELS: [i64; 14] = [
    450, 790, 1190, 1530, 1870, 2210, 2550, 2890, 3230, 3570, 3910, 4250, 4650, 4990,
];
pub const CHANNEL_LEVEL: [usize; 2] = [2, 11];
/// Levels where an access point may lie: the kit's horizontal tracks clear of the rails.
pub const ACCESS_LEVELS: [usize; 8] = [2, 3, 4, 5, 8, 9, 10, 11];
/// Levels where met1 may run.
pub const MET1_LEVELS: [usize; 10] = [1, 2, 3, 4, 5, 8, 9, 10, 11, 12];

/// Vertical platform tracks of sky130hd, where the router reaches a pin.
pub fn platform_x(k: i64) -> i64 {
    230 + SITE_W * k
}

/// Bands: 0 lower nfet, 1 lower pfet, 2 upper pfet, 3 upper nfet.
pub fn band_half(band: usize) -> usize {
    if band < 2 { 0 } else { 1 }
}

pub fn band_is_p(band: usize) -> bool {
    band == 1 || band == 2
}

/// Mirror a y of the lower half into the upper half.
pub fn mirror(y: i64) -> i64 {
    CELL_H - y
}

/// Diffusion extent (bottom, top) of a band for a device of width w.
pub fn diff_span(band: usize, w: i64) -> (i64, i64) {
    let lower = if band_is_p(band) { (PDIFF_TOP - w, PDIFF_TOP) } else { (NDIFF_BOTTOM, NDIFF_BOTTOM + w) };
    if band_half(band) == 0 { lower } else { (mirror(lower.1), mirror(lower.0)) }
}

/// Levels that a contact strap in this band covers, and the level beside it that it crowds.
pub fn strap_levels(band: usize) -> (&'static [usize], Option<usize>) {
    match band {
        0 => (&[0, 1], None),
        1 => (&[3, 4, 5], Some(6)),
        2 => (&[8, 9, 10], Some(7)),
        _ => (&[12, 13], None),
    }
}

/// Levels of a supply strap that reaches the middle rail, and the level it crowds.
pub fn vpwr_strap_levels(band: usize) -> (&'static [usize], usize) {
    if band == 1 { (&[3, 4, 5, 6], 7) } else { (&[7, 8, 9, 10], 6) }
}

pub fn units(nm: i64) -> i64 {
    debug_assert!(nm % 5 == 0, "{nm} nm is off the 5 nm grid");
    nm / 5
}
