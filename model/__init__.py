"""The Verilog-A model of the LOGAB channel: its fit (``model.fit``) and plots
(``model.plots``). The model itself is ``model/logab_channel.va``; its parameters per
corner are in the generated ``model/logab_channel_params.inc``."""
