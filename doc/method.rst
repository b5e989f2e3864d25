The delay method
================

The bench evaluates the delay method of *Estimation of Propagation Delay Considering
Short-Circuit Current for Static CMOS Gates* (IEEE Transactions on Circuits and Systems I,
1998), Section II and Appendices A and B. The extracted text of the reference has lost its
equations, so the derivation below is written out from the node equation. Where it follows the
reference, the section is named. Where the reference's own equation could not be read, the
choice made here is stated.

Node equation
-------------

A rising input ramp of full-swing time :math:`t_T` drives an inverter. The nMOS is the
switching device and the pMOS the turning-off device. The output node obeys

.. math::

   C_L' \frac{dV_O}{dt} = C_{GD}\frac{dV_{IN}}{dt} - I_N(V_{IN}, V_O) + I_S(t),
   \qquad C_L' = C_L + C_{GD} + C_O

with :math:`V_{IN} = V_{DD}\,t/t_T` for :math:`0 \le t \le t_T`. :math:`C_{GD}` is the
gate-to-drain coupling between input and output and :math:`C_O` the output node's own
capacitance, both measured by charge over swing (see Capacitances). A falling input is the same
problem with the devices exchanged and the output measured from the rail it leaves, so one
model serves both edges.

The Liberty slew :math:`S` sets the ramp through the header's thresholds,
:math:`t_T = S \cdot d / ((u - l)/100)`, where :math:`d` is ``slew_derate_from_library`` and
:math:`u`, :math:`l` are the slew thresholds in percent. Delay is measured from the input
crossing its input threshold to the output crossing its output threshold. Output slew is the
time between the two slew thresholds, divided by :math:`d`.

Device law
----------

Each device follows the n-th power law of Sakurai and Newton as the reference uses it:

.. math::

   I_{D0} = B\,(V_{GS} - V_{TH})^n, \qquad V_{D0} = K\,(V_{GS} - V_{TH})^m

   I_D = I_{D0}(1 + \lambda V_{DS}) \;\; (V_{DS} \ge V_{D0}), \qquad
   I_D = I_{D0}\,(2 - V_{DS}/V_{D0})\,(V_{DS}/V_{D0})\,(1 + \lambda V_{DS}) \;\; (V_{DS} < V_{D0})

The parameters are fitted per device and corner to a two-dimensional ngspice DC sweep
(``python -m plumbdelay fit``). Residuals are reported per region relative to the full
current. A second form replaces the overdrive by a softplus of width ``slope`` and lowers the
threshold by ``dibl`` times :math:`V_{DS}`. It is held to the full current and, near the
switching threshold, to the local current and the output conductance. The published form uses
the hard law and the extended form the smooth one.

Form as published
-----------------

Region A (:math:`t_{INV} \le t_T`, switching device saturated). Integrating the node equation
with :math:`\lambda V_O` neglected, as the reference does in Section II, gives

.. math::

   V_O(t) = V_{DD} + \frac{C_{GD} V_{DD}}{C_L'}\frac{t}{t_T}
            - \frac{B_n V_{DD}^{n} t_T}{(n+1)\,C_L'}\left(\frac{t}{t_T} - v_{Tn}\right)^{n+1}
            + \frac{Q_S(t)}{C_L'}

with :math:`v_{Tn} = V_{THn}/V_{DD}` and :math:`Q_S(t)` the charge of the short-circuit pulse
up to :math:`t`. Approximation 1 is this neglect of :math:`\lambda V_O` during the ramp.

Short-circuit pulse (Appendix B). :math:`I_S` is a triangle that starts at
:math:`v_{Tn} t_T`, when the switching device turns on, and ends at
:math:`(1 - v_{Tp}) t_T`, when the turning-off device turns off. Its peak is placed at the
largest current of the turning-off device's law along the output of region A computed without
the pulse, sampled at 65 points. Approximation 2 is the triangle shape, and approximation 3 is
this placement of the peak, since the reference's own expression for the peak is not legible in
the extracted text. The energy is :math:`P_{Sfall} = V_{DD} Q_S(t_T)`.

:math:`V_{TT}` is the output at :math:`t = t_T`:

.. math::

   V_{TT} = V_{DD} + \frac{C_{GD} V_{DD}}{C_L'}
            - \frac{B_n V_{DD}^{n} t_T (1 - v_{Tn})^{n+1}}{(n+1)\,C_L'}
            + \frac{P_{Sfall}}{V_{DD} C_L'}

The second term is the coupling through :math:`C_{GD}` and the last the short-circuit charge.

Region B (:math:`t_{INV} > t_T`, switching device saturated at the crossing). The input has
reached :math:`V_{DD}`, the pulse has ended and the output falls at the constant current
:math:`I_{D0} = B_n (V_{DD} - V_{THn})^n`:

.. math::

   t(V) = t_T + C_L' (V_{TT} - V) / I_{D0}

Region C (:math:`t_{INV} > t_T`, switching device linear at the crossing). The output falls as
in region B down to :math:`V_{D0}` and then follows the linear-region current, whose integral
gives

.. math::

   t(V) = t_{sat} + \frac{C_L' V_{D0}}{2 I_{D0}} \ln\frac{2V_{D0} - V}{V}

where :math:`t_{sat}` is the time the output reaches :math:`V_{D0}`.

The same crossing function gives the time of any output level. A level below :math:`V_{D0}`
reached before :math:`t_T` is taken with the saturated expression of region A, which
overstates the discharge current (approximation 4). This case is listed as open in the design
review table.

Extended form
-------------

The fitted :math:`\lambda` of the SG13G2 low-voltage devices is about 0.4 to 0.5 per volt for
the hard law, so approximation 1 does not hold and the published form has no finite
transfer-curve gain. The extended form keeps the output voltage in both device currents. In
region A each current is linearised in :math:`V_O` about the output delay threshold, so the
node equation becomes linear in :math:`V_O`,

.. math::

   C_L' \frac{dV_O}{dt} = f(t) - g(t)\,V_O ,

and is solved by its integrating factor on a fixed grid of 400 points over the ramp. The
turning-off device's current is taken from its law at the same linearisation instead of the
triangle. The output is held at the rail until the net current turns towards the other rail.
After the ramp the crossing time is

.. math::

   t(V) = t_T + C_L' \int_V^{V_{TT}} \frac{dV'}{I_N(V_{DD}, V')}

which covers regions B and C with the output conductance kept. The remaining approximations
are the linearisation about one output level during the ramp and constant capacitances.

Capacitances
------------

``python -m plumbdelay caps`` measures each one-input cell in ngspice by charge over swing.
The input pin capacitance is the input source's charge over a full input swing with the output
free, for the rising and the falling input, and their mean. :math:`C_{GD}` is the charge drawn
by the input source, held at either rail, while the output is swung rail to rail by a source,
averaged over both input levels. The output source's charge in the same runs contains the
current of the conducting device, which grows with the ramp time while the stored charge does
not, so two output ramps (10 ps and 20 ps) separate the two. :math:`C_O` is the stored charge
over the swing less :math:`C_{GD}`, taken with the input high for the falling output and low
for the rising one.
