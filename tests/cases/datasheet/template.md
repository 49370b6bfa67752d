{{ generated }}

# Tiny datasheet

CTRL resets to {{ rtl maupil_logic CTRL_RESET }} and DIV to {{ rtl maupil_logic DIV_RESET }}.

Figures of the {{ run }}. {{ verdicts }}

{{ specification_rows }}

{{ own_rows }}

{{ figures }}
