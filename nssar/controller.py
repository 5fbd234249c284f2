"""Controller reference, bit-true."""

FRACTION = 10
WEIGHT_BITS = 8 + FRACTION
WEIGHT_MAX = (1 << WEIGHT_BITS) - 1
UNIT = 1 << FRACTION
NOMINAL = [1 << (i + FRACTION) for i in range(8)]
WORD_MAX = 8191
WORD_MIN = -8192
MSB_TRIAL = 0x80

CALIBRATED = (5, 6, 7)
WINDOWS = ("A", "B")
WINDOW_FRAMES = 41
TRIANGLE = [min(n + 1, WINDOW_FRAMES - n) for n in range(WINDOW_FRAMES)]
TRIANGLE_SUM = sum(TRIANGLE)
CALIBRATION_FRAMES = len(CALIBRATED) * len(WINDOWS) * (WINDOW_FRAMES + 1)

# A measured weight applies from the second frame after its last window frame (the controller
# writes it at the edge that ends cycle 4 of that frame, before its word reads it), and ready
# rises at the edge that ends cycle 0 of that frame for the last weight.
WRITE_DELAY = 2
READY_FRAME = CALIBRATION_FRAMES - 1 + WRITE_DELAY
READY_CYCLE = 1


def word(code, weights=NOMINAL):
    """Output word of an 8-bit code: sum of (2 b_i - 1) W_i / 2 at 1/64 LSB, rounded half up and clipped."""
    total = sum(weight if code >> i & 1 else -weight for i, weight in enumerate(weights))
    shift = FRACTION - 5
    rounded = (total + (1 << (shift - 1))) >> shift
    return max(WORD_MIN, min(WORD_MAX, rounded))


def sampling_pattern(k, window):
    """P-side bits and terminating unit sampled in window A or B of weight k."""
    if window == "A":
        return 1 << k, 0
    if window == "B":
        return (1 << k) - 1, 1
    raise ValueError(f"window {window!r} is neither A nor B")


def calibration_schedule():
    """The frames after reset: for each weight a clear frame and window A, then a clear frame and window B.

    A clear frame samples and converts like the window that follows it, and its code is not used.
    """
    frames = []
    for k in CALIBRATED:
        for window in WINDOWS:
            dp_sample, tp_sample = sampling_pattern(k, window)
            common = {"weight": k, "window": window, "dp_sample": dp_sample, "tp_sample": tp_sample,
                      "tn_sample": 1 - tp_sample, "bits": list(range(k, -1, -1))}
            frames.append({"kind": "clear", "index": None, **common})
            for n in range(WINDOW_FRAMES):
                frames.append({"kind": "window", "index": n, **common})
    return frames


def normal_frame():
    """A conversion frame: the input is sampled and all eight bits are resolved."""
    return {"kind": "normal", "weight": None, "window": None, "index": None, "dp_sample": MSB_TRIAL,
            "tp_sample": 0, "tn_sample": 0, "bits": list(range(7, -1, -1))}


def estimate_weight(lower_total, levels_a, fraction_a, levels_b, fraction_b):
    """W_k = (441 S + N_A - N_B) / (441 - P_A + P_B), rounded half up and held in the weight register.

    lower_total is S, the weights below k with the terminating unit. The levels and fractions are
    the triangle-weighted sums N and P of one window each.
    """
    numerator = TRIANGLE_SUM * lower_total + levels_a - levels_b
    denominator = TRIANGLE_SUM - fraction_a + fraction_b
    if numerator < 0:
        raise ValueError(f"negative numerator {numerator}")
    if denominator == 0:
        return WEIGHT_MAX
    return min((2 * numerator + denominator) // (2 * denominator), WEIGHT_MAX)


class Calibration:
    """Weight estimator fed with one code a frame, in the order of calibration_schedule()."""

    def __init__(self):
        self.schedule = calibration_schedule()
        self.weights = list(NOMINAL)
        self.frame = 0
        self.ready = False
        self.sums = {}
        self.write_frames = {}

    def feed(self, code):
        if self.frame >= len(self.schedule):
            raise RuntimeError("calibration already finished")
        record = self.schedule[self.frame]

        # Accumulate the sinc^2 sums of a window frame
        if record["kind"] == "window":
            k = record["weight"]
            weight = TRIANGLE[record["index"]]
            lower = sum(self.weights[i] for i in range(k) if code >> i & 1)
            levels, fraction = self.sums.get((k, record["window"]), (0, 0))
            self.sums[k, record["window"]] = (levels + weight * lower, fraction + weight * (code >> k & 1))

            # Estimate the weight after its window B
            if record["window"] == "B" and record["index"] == WINDOW_FRAMES - 1:
                lower_total = sum(self.weights[:k]) + UNIT
                self.weights[k] = estimate_weight(lower_total, *self.sums[k, "A"], *self.sums[k, "B"])
                self.write_frames[k] = self.frame + WRITE_DELAY

        self.frame += 1
        self.ready = self.frame == len(self.schedule)

    def word_weights(self, frame):
        """Weights that the word of a frame uses, counted from the first frame after reset."""
        weights = list(NOMINAL)
        for k, written in self.write_frames.items():
            if frame >= written:
                weights[k] = self.weights[k]
        return weights


class Controller:
    """Frame-level outputs of the controller after a reset, one frame a call of convert()."""

    def __init__(self, cal_skip):
        self.cal_skip = bool(cal_skip)
        self.calibration = Calibration()
        self.frame = 0

    def calibrating(self, frame=None):
        frame = self.frame if frame is None else frame
        return not self.cal_skip and frame < CALIBRATION_FRAMES

    def record(self, frame=None):
        """The schedule record of a frame, or a normal frame."""
        frame = self.frame if frame is None else frame
        if self.calibrating(frame):
            return self.calibration.schedule[frame]
        return normal_frame()

    def ready_from(self):
        """Frame and cycle in which ready is first high."""
        return (0, 0) if self.cal_skip else (READY_FRAME, READY_CYCLE)

    def convert(self, code):
        """Outputs of the current frame, whose resolved code is given, then move to the next frame.

        clr is asserted from reset until cycle 12 of frame 0, and from cycle 12 of a clear frame
        until cycle 12 of the frame after it. The buffers (bias_en, bf_en, fast) stay off in a clear
        frame, so clr_tail also marks the frames without an integration phase.
        """
        frame = self.frame
        record = self.record(frame)
        top = record["bits"][0]
        if code >> (top + 1):
            raise ValueError(f"code {code:#x} has bits above bit {top} in frame {frame}")
        previous = self.record(frame - 1) if frame > 0 else None
        if self.calibrating(frame):
            self.calibration.feed(code)
        weights = list(NOMINAL) if self.cal_skip else self.calibration.word_weights(frame)
        ready_frame, ready_cycle = self.ready_from()
        outputs = {
            "frame": frame,
            "cal": int(self.calibrating(frame)),
            "clr_head": int(previous is None or previous["kind"] == "clear"),
            "clr_tail": int(record["kind"] == "clear"),
            "pp": frame % 2,
            "chop": frame % 2,
            "top": top,
            "dp_sample": record["dp_sample"],
            "tp_sample": record["tp_sample"],
            "tn_sample": record["tn_sample"],
            "code": code,
            "word": word(code, weights),
            "ready_at_dvalid": int((frame, 13) >= (ready_frame, ready_cycle)),
        }
        self.frame += 1
        return outputs
