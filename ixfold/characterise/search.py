"""Search for both edges of one constraint experiment.

The experiment moves a data edge against the closing clock edge by u. At low u the
output stays quiet and at high u it gives a punctual pulse; in between it pulses
late, the later the nearer the latch's decision point, which is the quiet edge. Two
constraints come from it: the last quiet u and the first punctual u.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from .trials import HIGH_TIME, LATE, QUIET, CharacteriseError

TOLERANCE = 0.5e-12
STEPS = 10
# bisections of the whole range before some trial tells the two edges apart
LOCATE_STEPS = 10
# share of the tolerance by which a trial next to a bracket end stands off from it
REACH = 0.8
# push-out below this share of the delay is lost in the solver's noise and steers nothing
INFORMATIVE = 0.02
# least fall of push-out per unit of u, between punctual trials, for them to steer
FLAT = 0.01
# glitches below this share of VDD are the solver's noise and steer nothing
GLITCH_FLOOR = 0.02
# after a lone glitch, the next trial lies the quiet bracket divided by this below it
GLITCH_STEP = 16
# least push-out, as a share of the greatest, of the trials that fix the decision law
LAW_SPAN = 0.25
# likely error of a fit of the quiet edge, as a share of the nearest pulse's distance from it,
# by the number of trials that fixed it
FIT_ERROR = {1: 0.5, 2: 0.2, 3: 0.0}


class SearchError(CharacteriseError):
    pass


@dataclass(frozen=True)
class Trial:
    """One simulated trial: whether each rule passed and, where the output pulsed, its push-out
    past the nominal delay, in seconds and as a share of that delay, and the error of its high
    time as a share of the nominal high time; and the output's greatest excursion from its quiet
    rail before reopening, as a share of VDD."""

    at: float
    quiet: bool
    punctual: bool
    push: float = None
    share: float = None
    cut: float = None
    glitch: float = None


@dataclass(frozen=True)
class Hints:
    """What the grid point before showed; it steers the steps and never the result.

    decay: distance over which push-out falls by a factor e near the punctual limit.
    tau, scale: the latch's decision law, push-out P = tau ln(scale / (u - quiet edge)).
    gap: distance from the quiet edge up to the punctual one, or None.
    glitchy: whether the trial just above the quiet edge gave a glitch under 50% rather than a
    late pulse, so that the decision law does not lead to the edge.
    """

    decay: float
    tau: float
    scale: float
    gap: float = None
    glitchy: bool = False


@dataclass
class Edges:
    quiet: float
    punctual: float
    steps: dict
    hints: Hints
    trials: list = field(default_factory=list)


def _brackets(trials):
    ordered = sorted(trials, key=lambda trial: trial.at)
    quiet_at = [trial.at for trial in ordered if trial.quiet]
    loud_at = [trial.at for trial in ordered if not trial.quiet]
    late_at = [trial.at for trial in ordered if not trial.punctual]
    punctual_at = [trial.at for trial in ordered if trial.punctual]
    if max(quiet_at) > min(loud_at):
        raise SearchError(f"quiet trials at {max(quiet_at):.4g} s lie above a pulse at {min(loud_at):.4g} s")
    if max(late_at) > min(punctual_at):
        raise SearchError(f"a late trial at {max(late_at):.4g} s lies above a punctual one at {min(punctual_at):.4g} s")
    return max(quiet_at), min(loud_at), max(late_at), min(punctual_at)


def steering(trials):
    """Pulsing trials whose push-out may steer a step, in order of u.

    A punctual trial steers only if its push-out falls by FLAT times the distance or more from
    every punctual trial below it, and to every one above it. A latch that closes while Q is
    still moving keeps a push-out of a few ps that is flat, or even falls, towards the edge.
    That push-out is an offset of the nominal delay and tells nothing of the edge's distance.
    """
    pulsing = sorted((trial for trial in trials if not trial.quiet and trial.share is not None),
                     key=lambda trial: trial.at)
    punctual = [trial for trial in pulsing if trial.punctual]

    def falls(lower, upper):
        return lower.push - upper.push >= FLAT * (upper.at - lower.at)

    found = []
    for trial in pulsing:
        if trial.punctual:
            below = [other for other in punctual if other.at < trial.at]
            above = [other for other in punctual if other.at > trial.at]
            if not (all(falls(other, trial) for other in below) and all(falls(trial, other) for other in above)):
                continue
        found.append(trial)
    return found


def _inside(u, low, high, tolerance):
    """An estimate near an end moves to just under a tolerance from it, so that the trial closes the
    bracket if the estimate was right; estimates approach an edge from one side."""
    reach = REACH * tolerance
    if high - low <= 2 * reach:
        return (low + high) / 2
    return min(max(u, low + reach), high - reach)


def decision_edge(points, tau, scale):
    """Quiet edge from the pulsing trials nearest it, by the law u - edge = A exp(-P / tau).

    points are (push-out, u). The three trials that pushed out most fix A, tau and the edge;
    farther out push-out falls faster than the law, which puts the fit above the edge, on the
    side the steps approach from. Two trials fix A and the edge with tau from the grid point
    before, one the edge with A (scale) as well. Returns the edge and the number of trials
    that fixed it.
    """
    nearest = sorted(points, reverse=True)
    if len(nearest) >= 3:
        edge = _three_point_edge(nearest[:3])
        if edge is not None:
            return edge, 3
    if len(nearest) >= 2 and tau:
        (p1, u1), (p2, u2) = nearest[:2]
        if u1 < u2 and p1 > p2:
            w1, w2 = math.exp(-p1 / tau), math.exp(-p2 / tau)
            return u1 - w1 * (u2 - u1) / (w2 - w1), 2
    if nearest and tau and scale:
        push, at = nearest[0]
        return at - scale * math.exp(-push / tau), 1
    return None, 0


def _three_point_edge(nearest):
    (p1, u1), (p2, u2), (p3, u3) = sorted(nearest, key=lambda point: point[1])
    if not (u1 < u2 < u3 and p1 > p2 > p3):
        return None

    # With tau eliminated, the mismatch runs to minus infinity as the edge nears u1 from below.
    def mismatch(edge):
        return (p1 - p2) * math.log((u3 - edge) / (u2 - edge)) - (p2 - p3) * math.log((u2 - edge) / (u1 - edge))

    near, far = u1 - 1e-6 * (u2 - u1), u1 - 100 * (u3 - u1)
    if mismatch(near) >= 0 or mismatch(far) <= 0:
        return None
    for _ in range(80):
        middle = (near + far) / 2
        if mismatch(middle) > 0:
            far = middle
        else:
            near = middle
    return (near + far) / 2


def fitted_law(trials, edge, clear):
    """tau and A of P = tau ln(A / (u - edge)) by least squares over pulsing trials at least `clear`
    above the edge, which is known only to within its bracket, and within LAW_SPAN of the greatest push-out."""
    points = [(trial.at - edge, trial.push) for trial in trials
              if not trial.quiet and trial.push is not None and trial.push > 0 and trial.at - edge >= clear]
    if len(points) < 2:
        return None, None
    most = max(push for _, push in points)
    points = [(distance, push) for distance, push in points if push >= LAW_SPAN * most]
    if len(points) < 2:
        return None, None
    # fit in picoseconds, for a well-conditioned least-squares problem
    logs = np.log([d / 1e-12 for d, _ in points])
    pushes = np.array([p / 1e-12 for _, p in points])
    if np.ptp(logs) == 0:
        return None, None
    slope, intercept = np.polyfit(logs, pushes, 1)
    if slope >= 0:
        return None, None
    # a nearly flat fit puts A past the largest float, and gives no law
    try:
        scale = math.exp(-intercept / slope)
    except OverflowError:
        return None, None
    return -slope * 1e-12, scale * 1e-12


class _Searcher:
    def __init__(self, run, tolerance, steps, guesses, hints):
        self.run = run
        self.tolerance = tolerance
        self.steps = steps
        self.guesses = {edge: guess for edge, guess in guesses.items() if guess is not None}
        self.hints = hints
        self.trials = {}
        self.used = {"locate": 0, "quiet": 0, "punctual": 0}
        self.creeping = []
        self.gap_tried = False
        self.stepped_from = None

    def simulate(self, u):
        trial = self.run(u)
        if trial.at != u:
            raise SearchError(f"trial at {u:.6g} s came back for {trial.at:.6g} s")
        self.trials[u] = trial
        return trial

    def informative(self):
        """Trials that can steer, nearest the punctual limit first."""
        target = math.log(LATE - 1)
        found = [trial for trial in steering(self.trials.values()) if trial.share >= INFORMATIVE]
        return sorted(found, key=lambda trial: abs(math.log(trial.share) - target))

    def limit_push(self):
        """Push-out in seconds at the punctual limit, from any pulsing trial, or None before one."""
        for trial in self.trials.values():
            if trial.share:
                return trial.push * (LATE - 1) / trial.share
        return None

    def near_decision(self):
        """Whether the punctual limit lies where push-out follows the decision law, close above the quiet edge."""
        limit = self.limit_push()
        return limit is not None and limit >= self.hints.tau / 2

    def binding(self, late):
        """The criterion that failed the late end, by how far past its limit it was: push-out or high time."""
        trial = self.trials[late]
        if trial.cut is not None and trial.share is not None and trial.cut / HIGH_TIME > trial.share / (LATE - 1):
            return "cut", HIGH_TIME
        return "share", LATE - 1

    def secant(self, late, edge):
        """Secant through the two informative trials nearest the limit of the criterion that binds.

        Near the decision point, with the quiet edge known, it runs on ln(u - edge) against
        push-out, which the decision law makes nearly straight. Elsewhere the criterion falls
        exponentially and the secant runs on the log of its share of the limit. Only the binding
        criterion steers: a high time cut short by a data edge at reopening sets a floor under
        the high-time criterion while the push-out binds, and a pulse cut short at its end
        leaves the push-out small while the high time binds. With one informative trial, step
        from it by the expected decay length.
        """
        self.stepped_from = None
        name, limit = self.binding(late)
        candidates = steering(self.trials.values()) if name == "share" else self.trials.values()
        found = [trial for trial in candidates
                 if getattr(trial, name) is not None and getattr(trial, name) / limit >= INFORMATIVE / (LATE - 1)]
        points = sorted(found, key=lambda trial: abs(math.log(getattr(trial, name) / limit)))
        if not points:
            return None
        first = points[0]
        self.stepped_from = first.at if len(points) == 1 else None
        if len(points) == 1:
            return first.at + math.log(getattr(first, name) / limit) * self.hints.decay
        second = points[1]
        if name == "share" and edge is not None and min(first.at, second.at) > edge and first.push != second.push:
            logs = [math.log(trial.at - edge) for trial in (first, second)]
            share = (self.limit_push() - first.push) / (second.push - first.push)
            return edge + math.exp(logs[0] + share * (logs[1] - logs[0]))
        values = [math.log(getattr(trial, name) / limit) for trial in (first, second)]
        if values[0] == values[1]:
            return None
        return first.at - values[0] * (second.at - first.at) / (values[1] - values[0])

    def glitch_secant(self):
        """Secant on the log of the glitch's share of the quiet limit, through the two trials nearest it."""
        found = [trial for trial in self.trials.values()
                 if trial.glitch is not None and GLITCH_FLOOR <= trial.glitch < 1 - QUIET]
        points = sorted(found, key=lambda trial: abs(math.log(trial.glitch / QUIET)))
        if len(points) < 2:
            return None
        first, second = points[:2]
        values = [math.log(trial.glitch / QUIET) for trial in (first, second)]
        if values[0] == values[1]:
            return None
        return first.at - values[0] * (second.at - first.at) / (values[1] - values[0])

    def guess(self, edge, low, high):
        guess = self.guesses.pop(edge, None)
        if guess is not None and low < guess < high:
            return guess
        return None

    def punctual_step(self, late, punctual, edge=None):
        """Secant step; after two secant trials in a row fell late the step from the last is doubled,
        because a secant on a curved side creeps up on the edge."""
        estimate = self.guess("punctual", late, punctual)
        if estimate is not None:
            return estimate
        estimate = self.secant(late, edge)
        if estimate is None or not late < estimate < punctual:
            self.creeping = []
            return _inside((late + punctual) / 2, late, punctual, self.tolerance)
        if self.stepped_from is not None:
            # a decay step from one trial goes no farther than the middle of the bracket
            middle = (late + punctual) / 2
            if abs(estimate - self.stepped_from) > abs(middle - self.stepped_from):
                estimate = middle
        recent = [u for u in self.creeping[-2:] if u in self.trials]
        if len(recent) == 2 and not any(self.trials[u].punctual for u in recent) and recent[-1] == late:
            estimate += estimate - late
        placed = _inside(estimate, late, punctual, self.tolerance)
        self.creeping.append(placed)
        return placed

    def lone_glitch(self, loud):
        glitch = self.trials[loud].glitch
        return glitch is not None and GLITCH_FLOOR <= glitch < 1 - QUIET

    def quiet_step(self, quiet, loud, punctual):
        """A trial above the fitted edge by the fit's likely error, so that it pulses nearer the edge and
        sharpens the next fit; a fit sure to within the reach aims at the edge itself. A fit at or
        below the quiet end, which the trials already rule out, gives way to a trial a quarter of
        the way up. The first trial, once the punctual edge is known, goes where the grid point
        before puts the quiet edge below it."""
        estimate = self.guess("quiet", quiet, loud)
        if estimate is not None:
            return estimate
        if self.hints.gap and not self.gap_tried:
            self.gap_tried = True
            estimate = punctual - self.hints.gap
            if quiet < estimate < loud:
                return _inside(estimate, quiet, loud, self.tolerance)
        # A glitch that stays under 50% at the loud end means trials there no longer follow the
        # decision law; the glitch itself shrinks smoothly towards the quiet edge and steers.
        if self.trials[loud].push is None or self.hints.glitchy:
            estimate, count = self.glitch_secant(), None
            # A lone glitch at the loud end sits just above the edge, so the next trial stays near it.
            if estimate is None and self.lone_glitch(loud):
                return _inside(loud - (loud - quiet) / GLITCH_STEP, quiet, loud, self.tolerance)
        else:
            points = [(trial.push, trial.at) for trial in self.informative() if not trial.quiet]
            estimate, count = decision_edge(points, self.hints.tau, self.hints.scale)
        if count is None and estimate is not None and quiet < estimate < loud:
            return _inside(estimate, quiet, loud, self.tolerance)
        if estimate is None or not quiet - (loud - quiet) / 8 < estimate < loud:
            return _inside((quiet + loud) / 2, quiet, loud, self.tolerance)
        if estimate <= quiet:
            return _inside(quiet + (loud - quiet) / 4, quiet, loud, self.tolerance)
        nearest = min(at for _, at in points)
        error = FIT_ERROR[count] * (nearest - estimate)
        if error > REACH * self.tolerance / 2:
            estimate += error
        return _inside(estimate, quiet, loud, self.tolerance)

    def propose(self, quiet, loud, late, punctual):
        """The next trial and the edge it is a step of.

        While every trial is quiet or punctual and none pushed out enough to steer by, both edges
        lie in one bracket, which is bisected to locate them; each edge's search starts from the
        trials that first tell the edges apart. Then the punctual edge is closed first, because its
        trials also feed the fit of the quiet edge, unless the punctual limit lies so near
        the quiet edge that the punctual secant needs that edge.
        """
        if quiet == late and loud == punctual and not self.informative():
            estimate = self.guess("punctual", quiet, punctual)
            if estimate is None:
                estimate = self.guess("quiet", quiet, punctual)
            if estimate is None:
                estimate = _inside((quiet + punctual) / 2, quiet, punctual, self.tolerance)
            return estimate, "locate"
        if self.near_decision():
            if loud - quiet >= self.tolerance:
                return self.quiet_step(quiet, loud, punctual), "quiet"
            return self.punctual_step(late, punctual, (quiet + loud) / 2), "punctual"
        if punctual - late >= self.tolerance:
            return self.punctual_step(late, punctual), "punctual"
        return self.quiet_step(quiet, loud, punctual), "quiet"

    def next_hints(self, quiet, loud, punctual):
        decay = self.hints.decay
        near = self.informative()
        if len(near) >= 2:
            drop = math.log(near[0].share) - math.log(near[1].share)
            if drop and (near[1].at - near[0].at) / drop > 0:
                decay = (near[1].at - near[0].at) / drop
        tau, scale = fitted_law(steering(self.trials.values()), (quiet + loud) / 2, 2 * (loud - quiet))
        return Hints(decay, tau or self.hints.tau, scale or self.hints.scale, punctual - quiet,
                     self.trials[loud].push is None)


def search(run, low, high, hints, guesses=None, tolerance=TOLERANCE, steps=STEPS, widen=0, floor=None):
    """Both edges of an experiment between low (must be quiet) and high (must be punctual).

    run(u) simulates one trial and returns a Trial. guesses may name a first trial for the
    "quiet" and the "punctual" edge. Once trials tell the edges apart, each edge's search
    starts from the bracket they leave it, places at most `steps` trials of its own (what the
    other's trials show counts for both) and ends with a bracket under `tolerance`. An end
    that fails is moved out by the range's first width up to `widen` times, never below floor.
    """
    if not low < high:
        raise SearchError(f"search range {low:.4g} to {high:.4g} s is empty")
    searcher = _Searcher(run, tolerance, steps, guesses or {}, hints)
    first, last = searcher.simulate(low), searcher.simulate(high)
    width = high - low
    for _ in range(widen):
        if not first.quiet or first.punctual:
            low = low - width if floor is None else max(low - width, floor)
            first = searcher.simulate(low)
        if not last.punctual or last.quiet:
            high = high + width
            last = searcher.simulate(high)
    if not first.quiet or first.punctual:
        raise SearchError(f"the range does not bracket the edges: the trial at {low:.4g} s is not quiet")
    if not last.punctual or last.quiet:
        raise SearchError(f"the range does not bracket the edges: the trial at {high:.4g} s is not punctual")

    while True:
        quiet, loud, late, punctual = _brackets(searcher.trials.values())
        if loud - quiet < tolerance and punctual - late < tolerance:
            break
        u, edge = searcher.propose(quiet, loud, late, punctual)
        searcher.used[edge] += 1
        if edge == "locate" and searcher.used[edge] > LOCATE_STEPS:
            raise SearchError(f"no trial between {quiet:.6g} and {punctual:.6g} s tells the edges apart "
                              f"after {LOCATE_STEPS} bisections")
        if edge != "locate" and searcher.used[edge] > steps:
            below, above = (quiet, loud) if edge == "quiet" else (late, punctual)
            raise SearchError(f"the {edge} edge is still open between {below:.6g} and {above:.6g} s "
                              f"after {steps} steps")
        searcher.simulate(u)

    ordered = sorted(searcher.trials.values(), key=lambda trial: trial.at)
    return Edges(quiet, punctual, dict(searcher.used), searcher.next_hints(quiet, loud, punctual), ordered)
