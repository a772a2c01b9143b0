# Fixture datasheet

Run {{run}}.

{{runs}}

{{corners:bantam}}

{{netlists}}

{{rows:bantam:included}}

{{rows:bantam:own}}

{{rows:core:own}}

{{open}}

Typical gain {{typical:gain}}, worst gain {{worst:gain}}, limit {{limit:gain}}.

Open item: {{pending:input_cm_high}}.

Core area {{figure_of_run:core:core.area_um2}} um².

{{checks:core:drc,lvs}}

{{figure:plot.png|Fallback caption.}}
