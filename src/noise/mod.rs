// Coupled-path study

pub mod circuit;
pub mod document;
pub mod points;
pub mod report;
pub mod run;
pub mod search;
pub mod study;
pub mod sweep;

use serde::{Deserialize, Serialize};

/// Stages of the buffer-chain circuit, in the order of the reference's rails.
pub const STAGES: usize = 4;

/// Direction of the victim wire's edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const ALL: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn parse(text: &str) -> Option<Edge> {
        Edge::ALL.into_iter().find(|edge| edge.name() == text)
    }

    pub fn flipped(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

/// What the aggressor wire does while the victim wire switches.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Pattern {
    QuietLow,
    QuietHigh,
    Same,
    Opposite,
}

impl Pattern {
    pub const ALL: [Pattern; 4] = [Pattern::QuietLow, Pattern::QuietHigh, Pattern::Same, Pattern::Opposite];

    pub fn name(self) -> &'static str {
        match self {
            Pattern::QuietLow => "quiet_low",
            Pattern::QuietHigh => "quiet_high",
            Pattern::Same => "same",
            Pattern::Opposite => "opposite",
        }
    }

    pub fn parse(text: &str) -> Option<Pattern> {
        Pattern::ALL.into_iter().find(|pattern| pattern.name() == text)
    }

    pub fn is_quiet(self) -> bool {
        matches!(self, Pattern::QuietLow | Pattern::QuietHigh)
    }

    /// The aggressor wire's start and end levels (high is true) against a victim wire edge.
    pub fn aggressor_levels(self, victim: Edge) -> (bool, bool) {
        let victim_rises = victim == Edge::Rise;
        match self {
            Pattern::QuietLow => (false, false),
            Pattern::QuietHigh => (true, true),
            Pattern::Same => (!victim_rises, victim_rises),
            Pattern::Opposite => (victim_rises, !victim_rises),
        }
    }
}

/// One point of the study space. Skew and rails are indexes into the study's lists; a quiet
/// pattern carries the middle skew, because its skew changes nothing.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Point {
    pub edge: Edge,
    pub pattern: Pattern,
    pub skew: usize,
    pub vdd: [usize; STAGES],
    pub ground: [usize; STAGES],
}

/// The sizes of the study's factors and the nominal level of each rail.
#[derive(Debug, Clone, PartialEq)]
pub struct Space {
    pub skews: usize,
    pub vdd_levels: usize,
    pub ground_levels: usize,
    pub nominal_vdd: usize,
    pub nominal_ground: usize,
}

impl Space {
    pub fn middle_skew(&self) -> usize {
        self.skews / 2
    }

    /// The point with a quiet pattern's skew set to the middle.
    pub fn canonical(&self, point: Point) -> Point {
        if point.pattern.is_quiet() {
            Point { skew: self.middle_skew(), ..point }
        } else {
            point
        }
    }

    /// A point at nominal rails.
    pub fn nominal(&self, edge: Edge, pattern: Pattern, skew: usize) -> Point {
        self.canonical(Point { edge, pattern, skew, vdd: [self.nominal_vdd; STAGES], ground: [self.nominal_ground; STAGES] })
    }

    /// Every pattern and skew at nominal rails for each edge, quiet patterns once.
    pub fn nominal_points(&self) -> Vec<Point> {
        let mut points = Vec::new();
        for edge in Edge::ALL {
            for pattern in Pattern::ALL {
                if pattern.is_quiet() {
                    points.push(self.nominal(edge, pattern, self.middle_skew()));
                } else {
                    for skew in 0..self.skews {
                        points.push(self.nominal(edge, pattern, skew));
                    }
                }
            }
        }
        points
    }

    /// Distinct points of the whole space.
    pub fn size(&self) -> u64 {
        let patterns = 2 + 2 * self.skews as u64;
        let rails = (self.vdd_levels as u64).pow(STAGES as u32) * (self.ground_levels as u64).pow(STAGES as u32);
        2 * patterns * rails
    }

    pub fn contains(&self, point: &Point) -> bool {
        point.skew < self.skews
            && point.vdd.iter().all(|&level| level < self.vdd_levels)
            && point.ground.iter().all(|&level| level < self.ground_levels)
            && (!point.pattern.is_quiet() || point.skew == self.middle_skew())
    }
}
