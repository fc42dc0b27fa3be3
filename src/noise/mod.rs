// Coupled-path study

pub mod circuit;
pub mod document;
pub mod glitch;
pub mod points;
pub mod report;
pub mod run;
pub mod search;
pub mod states;
pub mod study;
pub mod summary;
pub mod sweep;
pub mod worst;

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
/// pattern carries the middle skew, because its skew changes nothing. Skew indexes run over the
/// span and the steps past it on each side, so the span's own skews start at `Space::reach`.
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
    /// Skews across the span, the sample's and the nominal runs' own
    pub skews: usize,
    /// Skew steps past each end of the span that a search may take
    pub reach: usize,
    pub vdd_levels: usize,
    pub ground_levels: usize,
    pub nominal_vdd: usize,
    pub nominal_ground: usize,
}

impl Space {
    /// Every skew index, past the span included.
    pub fn total_skews(&self) -> usize {
        self.skews + 2 * self.reach
    }

    pub fn middle_skew(&self) -> usize {
        self.reach + self.skews / 2
    }

    /// Skew indexes of the span's two ends.
    pub fn span_ends(&self) -> (usize, usize) {
        (self.reach, self.reach + self.skews - 1)
    }

    pub fn in_span(&self, skew: usize) -> bool {
        let (first, last) = self.span_ends();
        (first..=last).contains(&skew)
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

    /// Every pattern and skew of the span at nominal rails for each edge, quiet patterns once.
    pub fn nominal_points(&self) -> Vec<Point> {
        let (first, last) = self.span_ends();
        let mut points = Vec::new();
        for edge in Edge::ALL {
            for pattern in Pattern::ALL {
                if pattern.is_quiet() {
                    points.push(self.nominal(edge, pattern, self.middle_skew()));
                } else {
                    for skew in first..=last {
                        points.push(self.nominal(edge, pattern, skew));
                    }
                }
            }
        }
        points
    }

    /// Distinct points of the space that the sample draws from, skews of the span only.
    pub fn size(&self) -> u64 {
        let patterns = 2 + 2 * self.skews as u64;
        2 * patterns * self.rail_vectors()
    }

    /// Distinct VDD and ground vectors.
    pub fn rail_vectors(&self) -> u64 {
        (self.vdd_levels as u64).pow(STAGES as u32) * (self.ground_levels as u64).pow(STAGES as u32)
    }

    /// Whether a search may reach the point: any skew up to the reach past the span.
    pub fn contains(&self, point: &Point) -> bool {
        point.skew < self.total_skews() && self.rails_inside(&point.vdd, &point.ground) && (!point.pattern.is_quiet() || point.skew == self.middle_skew())
    }

    pub fn rails_inside(&self, vdd: &[usize; STAGES], ground: &[usize; STAGES]) -> bool {
        vdd.iter().all(|&level| level < self.vdd_levels) && ground.iter().all(|&level| level < self.ground_levels)
    }

    /// Distinct glitch points: both quiet levels against both aggressor edges at every rail vector.
    pub fn glitch_size(&self) -> u64 {
        4 * self.rail_vectors()
    }

    /// The four glitch cases at nominal rails.
    pub fn glitch_nominal_points(&self) -> Vec<GlitchPoint> {
        let mut points = Vec::new();
        for level in Level::ALL {
            for aggressor in Edge::ALL {
                points.push(GlitchPoint { level, aggressor, vdd: [self.nominal_vdd; STAGES], ground: [self.nominal_ground; STAGES] });
            }
        }
        points
    }
}

/// The level at which the victim input is held for a glitch run.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Level {
    Low,
    High,
}

impl Level {
    pub const ALL: [Level; 2] = [Level::Low, Level::High];

    pub fn name(self) -> &'static str {
        match self {
            Level::Low => "low",
            Level::High => "high",
        }
    }

    pub fn parse(text: &str) -> Option<Level> {
        Level::ALL.into_iter().find(|level| level.name() == text)
    }

    pub fn is_high(self) -> bool {
        self == Level::High
    }
}

/// One glitch run: the victim input held at a level while the aggressor wire switches.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub struct GlitchPoint {
    pub level: Level,
    /// Edge of the aggressor wire
    pub aggressor: Edge,
    pub vdd: [usize; STAGES],
    pub ground: [usize; STAGES],
}
