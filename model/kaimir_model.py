# ------------------------------------------------------------------------------
#  kaimir_model.py  Behavioural model of the readout channel
# ------------------------------------------------------------------------------
import math

BOLTZMANN = 1.380649e-23
ELECTRON  = 1.602176634e-19

C_NOMINAL  = 1e-12
CODE_FRAME = 16
SHUNT      = 100e6
FULL_SCALE = 1.0

# Trim point and the test pixel's current at the trim's hold code
TRIM_VDD     = 3.3
TRIM_TEMP    = 27.0
TRIM_CURRENT = 48e-9

# Kit matching, threshold sigma times root area (mV um)
A_VT_NMOS = 7.0
A_VT_PMOS = 4.5

# Output load and the load of the amplifier's gain-bandwidth figure
C_LOAD = 2e-12
C_GBW  = 3e-12


# ---- Helpers ---------------------------------------------------------------------
def interpolate(x, xs, ys):
    """Piecewise-linear y(x) through the points, extended linearly past both ends."""
    if len(xs) == 1:
        return ys[0]
    index = 1
    while index < len(xs) - 1 and x > xs[index]:
        index += 1
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def point(parameters, vdd=None, temp=None):
    """The block figures at one supply and temperature (the corner's own by default)."""
    vdd = parameters["vdd"] if vdd is None else vdd
    temp = parameters["temp"] if temp is None else temp
    for candidate in parameters["points"]:
        if math.isclose(candidate["vdd"], vdd) and math.isclose(candidate["temp"], temp):
            return candidate
    raise KeyError(f"no block figures at {vdd} V and {temp} C")


def kelvin(temp):
    return temp + 273.15


# ---- Pixel -----------------------------------------------------------------------
def detector_bias(current, parameters):
    """V_det(I): mean detector bias of the clocked pixel, between the block runs."""
    return interpolate(current, parameters["pixel_current"], parameters["pixel_v_det"])


def input_conductance(current, parameters):
    """g_in(I) = dI / dV_IN of the pixel at its static operating point."""
    return interpolate(current, parameters["pixel_current"], parameters["pixel_g_in"])


def select_charge(current, parameters):
    """Q_sel(I): charge through SEL_L in a frame beyond the current that M_N2 passed."""
    return interpolate(current, parameters["pixel_current"], parameters["pixel_q_sel"])


def injected_current(current, shunt, parameters):
    """I_IN = I - V_IN / R_sh, with V_IN = V_det(I) / (1 + 1 / (g_in R_sh)).

    The shunt takes V_IN / R_sh, and the pixel's input conductance lowers V_IN by
    the current that the shunt takes.
    """
    g_in = input_conductance(current, parameters)
    v_in = detector_bias(current, parameters) / (1 + 1 / (g_in * shunt))
    return current - v_in / shunt


def efficiency(current, shunt, parameters):
    """eta(I, R_sh) = I_IN / I."""
    return injected_current(current, shunt, parameters) / current


def efficiency_figure_pct(current, shunt, parameters):
    """eta_pct = 100 (1 - |I_IN - I| / I), so that excess current counts as loss."""
    return 100 * (1 - abs(efficiency(current, shunt, parameters) - 1))


def detector_bias_sigma(parameters):
    """sigma(V_det) = sqrt(2) sqrt((A_VTN / sqrt(WL_N))^2 + (A_VTP / sqrt(WL_P))^2), in V.

    Each pair's threshold difference reaches IN one to one, because both pairs run
    in weak inversion at the same current and so share g_m / I.
    """
    sigma_n = A_VT_NMOS / math.sqrt(parameters["pair_area_n"])
    sigma_p = A_VT_PMOS / math.sqrt(parameters["pair_area_p"])
    return math.sqrt(2) * math.hypot(sigma_n, sigma_p) * 1e-3


# ---- Readout ---------------------------------------------------------------------
def feedback_capacitance(code, block):
    """C_FB(code) of the bank with the reset switch open."""
    return block["c_fb"][code]


def feedback_factor(code, block):
    """beta = C_FB(code) / C_SUM(code); C_SUM is held at code 16 and moves with the bank."""
    c_fb = feedback_capacitance(code, block)
    c_sum = block["c_sum"] - block["c_fb"][CODE_FRAME] + c_fb
    return c_fb / c_sum


def open_loop_gain(v_signal, block):
    """A_OL at an output of V_BUS + v_signal, between the held-output runs."""
    return interpolate(v_signal, block["a_ol_v"], block["a_ol"])


def charge(current, shunt, parameters):
    """Q = eta(I, R_sh) I T_INT + Q_sel(I), the charge that one select delivers."""
    return (efficiency(current, shunt, parameters) * current * parameters["t_int"]
            + select_charge(current, parameters))


def sample(current, parameters, shunt=SHUNT, code=CODE_FRAME, block=None):
    """V - V_BUS = Q / (C_FB(code) (1 + 1 / (A_OL beta))) + V_os.

    A_OL is taken at the output itself, so the equation is solved by iteration.
    """
    block = point(parameters) if block is None else block
    q = charge(current, shunt, parameters)
    c_fb = feedback_capacitance(code, block)
    beta = feedback_factor(code, block)
    v = q / c_fb + parameters["v_os"]
    for _ in range(20):
        gain = open_loop_gain(v, block)
        v = q / (c_fb * (1 + 1 / (gain * beta))) + parameters["v_os"]
    return v


def ideal_sample(current, t_int):
    """I T_INT / 1 pF."""
    return current * t_int / C_NOMINAL


def frame_error_pct(current, parameters, code=CODE_FRAME):
    """Error against I T_INT / 1 pF, in % of the 1 V full scale."""
    error = sample(current, parameters, code=code) - ideal_sample(current, parameters["t_int"])
    return 100 * error / FULL_SCALE


def inl_pct(currents, parameters, code=CODE_FRAME):
    """Largest residual of a least-squares line through the samples, in % of full scale."""
    samples = [sample(current, parameters, code=code) for current in currents]
    x_mean = sum(currents) / len(currents)
    y_mean = sum(samples) / len(samples)
    slope = (sum((x - x_mean) * (y - y_mean) for x, y in zip(currents, samples))
             / sum((x - x_mean) ** 2 for x in currents))
    return 100 * max(abs(y - y_mean - slope * (x - x_mean))
                     for x, y in zip(currents, samples)) / FULL_SCALE


# ---- Gain and trim ---------------------------------------------------------------
def charge_gain(code, block, v_signal):
    """G = 1 / (C_FB(code) (1 + 1 / (A_OL beta))), at an output of V_BUS + v_signal."""
    c_fb = feedback_capacitance(code, block)
    return 1 / (c_fb * (1 + 1 / (open_loop_gain(v_signal, block) * feedback_factor(code, block))))


def gain_error_pct(code, block, v_signal):
    """100 (G C_NOM - 1)."""
    return 100 * (charge_gain(code, block, v_signal) * C_NOMINAL - 1)


def trim_level(t_int):
    return ideal_sample(TRIM_CURRENT, t_int)


def trim_code(parameters):
    """The code whose gain at 27 C and 3.3 V lies nearest 1 / 1 pF."""
    block = point(parameters, TRIM_VDD, TRIM_TEMP)
    level = trim_level(parameters["t_int"])
    return min(range(len(block["c_fb"])),
               key=lambda code: abs(gain_error_pct(code, block, level)))


def trimmed_gain_error_pct(parameters, vdd, temp):
    """Gain error at a supply and temperature with the code trimmed at 27 C and 3.3 V."""
    return gain_error_pct(trim_code(parameters), point(parameters, vdd, temp),
                          trim_level(parameters["t_int"]))


# ---- Noise -----------------------------------------------------------------------
def reset_noise_cfb(parameters):
    """N = sqrt(k T C_FB) / q, the C_FB reset."""
    c_fb = feedback_capacitance(CODE_FRAME, point(parameters))
    return math.sqrt(BOLTZMANN * kelvin(parameters["temp"]) * c_fb) / ELECTRON


def reset_noise_cint(parameters):
    """N = sqrt(2 k T C_INT) / q, the C_INT reset left by the two frames it spans."""
    return math.sqrt(2 * BOLTZMANN * kelvin(parameters["temp"]) * parameters["c_int"]) / ELECTRON


def bus_reset_noise(parameters):
    """N = C_BUS e_n sqrt(pi/2 f_u) / q, with f_u = GBW C_GBW / (C_BUS + C_LOAD).

    The reset loop follows the amplifier's input noise over its own bandwidth,
    and the bus keeps what it held when RST opened.
    """
    c_bus = parameters["c_bus"]
    f_unity = parameters["gbw"] * C_GBW / (c_bus + C_LOAD)
    return c_bus * parameters["en_white"] * math.sqrt(math.pi / 2 * f_unity) / ELECTRON


def amplifier_noise(parameters):
    """N = C_SUM e_n sqrt(pi/2 beta GBW) / q, the amplifier over the readout bandwidth."""
    block = point(parameters)
    beta = feedback_factor(CODE_FRAME, block)
    c_sum = block["c_sum"]
    return c_sum * parameters["en_white"] * math.sqrt(math.pi / 2 * beta * parameters["gbw"]) / ELECTRON


def mirror_noise(current, parameters):
    """N = sqrt(2 I T_INT / q), the PMOS mirror's two devices at full shot noise.

    Both mirror devices run in weak inversion, so each adds 2 q I, and the
    charge on C_INT integrates it over T_INT. The NMOS pair's noise is held at IN
    by the loop and is left out.
    """
    return math.sqrt(2 * current * parameters["t_int"] / ELECTRON)


def noise_terms(parameters, current=10e-9):
    """Input-referred noise terms in electrons rms."""
    return {"C_FB reset": reset_noise_cfb(parameters),
            "C_INT reset, two frames": reset_noise_cint(parameters),
            "bus reset through the amplifier": bus_reset_noise(parameters),
            "amplifier over the readout band": amplifier_noise(parameters),
            "pixel mirror on C_INT": mirror_noise(current, parameters)}


def noise_total(parameters, current=10e-9):
    """N = sqrt(sum of the terms squared)."""
    return math.sqrt(sum(term ** 2 for term in noise_terms(parameters, current).values()))
